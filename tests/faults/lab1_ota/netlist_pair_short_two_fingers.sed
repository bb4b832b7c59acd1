# DELIBERATE TEST BUG: not part of any design. A GNU sed -E script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) applies to a
# copy of the lab1_ota schematic (build/lab1_ota/lab1_ota.spice), graded
# as a student's netlist.
# What it breaks: M1 (gate inp) has two fingers fewer than M2: its nf and
# its total width drop by two fingers' worth.
# The gate that must catch it: the systematic offset row (offset_sys),
# before layout, at every corner.
# Written for the design's M1 (W=80 L=1 nf=16: 5 um fingers); on other
# sizes it matches nothing and the test stops (the copy must differ).
s/^(XM1 [^ ]+ inp [^ ]+ [^ ]+ sky130_fd_pr__nfet_01v8) W=80 L=1 nf=16$/\1 W=70 L=1 nf=14/
