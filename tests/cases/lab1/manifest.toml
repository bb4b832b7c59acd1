# tests/cases/lab1: fully differential OTAs the project designed apart from
# lab1_ota (and two made from it, `mc_base`), graded against specs/lab1_ota.toml
# at tt, ss, ff and in its 30-run Monte Carlo (300 draws where a figure lies
# near its limit) by crates/checker/tests/lab1_corpus.rs.
#   file            the netlist (in this folder); its header gives topology and hand sizing
#   what            design: a correct OTA of its own topology; cc_half, pair_short: that
#                   design with a planted fault; latches: correct but for its start-up;
#                   slew_asymmetric: its edges unequal by design (slewasym slower rising,
#                   slewasym_fall slower falling), correct but for its output common mode
#                   during a large step, which its unequal halves swing (row vocm_slew);
#                   cm_shift: correct at rest and under small signals, its output common
#                   mode moved far from vcmref by a large differential signal (row
#                   vocm_slew); latched: not an amplifier, no op point near vcmref at all;
#                   mc_base: a base of the inert-dummy test (crates/checker/tests/mc_dummies.rs)
#   expect          pass: every binding row passes at every corner and in the Monte Carlo,
#                   and no row, stretch rows too, is n/a; fail: some binding row fails
#   fails           rows that must fail by their figure at every corner (the fault is
#                   physical at each); no other binding row may fail, none may be n/a
#   may_fail, note  rows the fault moves too and may also fail by their figure, and why
#   slower_edge     rise or fall: the slower edge of the differential output, slower by at
#   slew_ratio_min  least this factor at every corner
#   latched         every bench but start-up reports its op point latched and gives no
#                   figure; the Monte Carlo gives no statistic

[[case]]
file = "tailcm.spice"
what = "design"
expect = "pass"

[[case]]
file = "tailcm_cc_half.spice"
what = "cc_half"
expect = "fail"
fails = ["pm"]

[[case]]
file = "tailcm_pair_short.spice"
what = "pair_short"
expect = "fail"
fails = ["offset_sys"]

[[case]]
file = "stuck_outputs.spice"
what = "latched"
expect = "fail"
fails = ["startup"]
latched = true

[[case]]
file = "foldcas.spice"
what = "design"
expect = "pass"

[[case]]
file = "foldcas_cc_half.spice"
what = "cc_half"
expect = "fail"
fails = ["pm"]
may_fail = ["pm_cmfb"]
note = "the CM loop crosses through the same Miller capacitors (G_cm / 2 pi Cc): halving them doubles its crossing, and its margin drops to about 45 deg at ss (44.6 deg there, 47 and 51 deg at tt and ff)"

[[case]]
file = "foldcas_pair_short.spice"
what = "pair_short"
expect = "fail"
fails = ["offset_sys"]

[[case]]
file = "dda.spice"
what = "design"
expect = "pass"

[[case]]
file = "dda_cc_half.spice"
what = "cc_half"
expect = "fail"
fails = ["pm"]
may_fail = ["pm_cmfb", "vocm_slew"]
note = "the CM loop crosses through the same Miller capacitors: halving them doubles its crossing, towards the pole of the CMFB's diode node cx, and its margin falls to 31 to 42 deg; and the common-mode kick of the large step, the tail's charge over Cc, doubles with Cc halved: dda's 68 to 93 mV become 105 to 269 mV against vocm_slew's 100 mV"

[[case]]
file = "dda_pair_short.spice"
what = "pair_short"
expect = "fail"
fails = ["offset_sys"]

[[case]]
file = "latch.spice"
what = "latches"
expect = "fail"
fails = ["startup"]

[[case]]
file = "slewasym.spice"
what = "slew_asymmetric"
expect = "fail"
fails = ["vocm_slew"]
slower_edge = "rise"
slew_ratio_min = 1.5

[[case]]
file = "slewasym_fall.spice"
what = "slew_asymmetric"
expect = "fail"
fails = ["vocm_slew"]
slower_edge = "fall"
slew_ratio_min = 1.5

[[case]]
file = "dda_cmshift.spice"
what = "cm_shift"
expect = "fail"
fails = ["vocm_slew"]

# The bases of crates/checker/tests/mc_dummies.rs (inert dummies cannot move
# the graded Monte Carlo figure): the reference schematic, and the same with
# its input pair cut to a quarter of its area, graded here as they are.
[[case]]
file = "mc_dummies_ref.spice"
what = "mc_base"
expect = "pass"

[[case]]
file = "mc_dummies_pair_w40.spice"
what = "mc_base"
expect = "fail"
fails = ["offset_sigma"]
