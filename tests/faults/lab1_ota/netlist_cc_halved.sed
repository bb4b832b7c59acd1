# DELIBERATE TEST BUG: not part of any design. A GNU sed -E script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) applies to a
# copy of the lab1_ota schematic (build/lab1_ota/lab1_ota.spice), graded
# as a student's netlist.
# What it breaks: every Miller capacitor unit (the CC1*/CC2* MIM
# instances) is put in series with a copy of itself through a new node:
# each unit, whatever its size, gives half its capacitance.
# The gate that must catch it: the phase margin row (pm), before layout.
s/^X(CC[12][A-Z0-9]*) ([^ ]+) ([^ ]+) (sky130_fd_pr__cap_mim_m3_1 .*)$/X\1 \2 \1_half \4\nX\1H \1_half \3 \4/
