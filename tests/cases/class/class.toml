# tests/cases/class: the class crates/checker/tests/gradebook.rs grades into
# a gradebook (umcheck --class), against lab 1's table cut to its tt corner
# and 6 Monte Carlo draws (its full count 6 too: no 300-draw run), so that CI
# grades the class three times over (one run; an interrupted run and its
# resumption; three shards under GNU parallel) for about a minute on one
# core. The cut is the test's: what it proves is the gradebook, and every
# lab 1 case is graded on the whole table by crates/checker/tests/lab1_corpus.rs.
#   name      the file's path in the class folder the test lays out (grading
#             order is by this path)
#   from      the case it is a copy of, under tests/cases
#   verdict   pass, fail or refused: the gradebook's verdict
#   reason_has  words its reason must hold
#   fails     binding rows that must read fail in the CSV
# Beside the members the test puts notes.txt (not a netlist by its name:
# left out, listed in the JSON) and one member in a folder (late/).

[[member]]
name = "a_refused_include.spice"
from = "student_include.spice"
verdict = "refused"
reason_has = "include"

[[member]]
name = "b_refused_devices.spice"
from = "hostile/refuse_lab1_972_devices.spice"
verdict = "refused"
reason_has = "bound of 171 kit devices"

[[member]]
name = "c_pass_tailcm.spice"
from = "lab1/tailcm.spice"
verdict = "pass"

[[member]]
name = "d_bound_ring.spice"
from = "hostile/fail_lab1_ring_oscillator.spice"
verdict = "fail"
reason_has = "stopped at a bound"

[[member]]
name = "e_crash.spice"
from = "class/marked_crash.spice"
verdict = "fail"
reason_has = "ngspice was killed"
fails = ["dc_gain", "gbw", "pm", "pm_cmfb", "offset_sys", "offset_sigma", "idd", "startup", "vocm_slew"]

[[member]]
name = "f_fail_cc_half.spice"
from = "lab1/tailcm_cc_half.spice"
verdict = "fail"
fails = ["pm"]

[[member]]
name = "late/g_pass_reference.spice"
from = "lab1_cm/reference.spice"
verdict = "pass"
