# DELIBERATE TEST BUG: not part of any design. A GNU sed -E script that the
# fault manifest's test applies to a copy of the ota5t schematic
# (build/ota5t/ota5t.spice), graded as a student's netlist.
# What it breaks: M1 (gate inp) is drawn with two fingers fewer than M2:
# its nf and its total width drop by two fingers' worth.
# The gate that must catch it: the systematic offset row (offset_sys),
# before layout.
# Written for the design's M1 (W=40 L=2 nf=8: 5 um fingers); on other
# sizes it matches nothing and the test stops (the copy must differ).
s/^(XM1 [^ ]+ inp [^ ]+ [^ ]+ sky130_fd_pr__nfet_01v8) W=40 L=2 nf=8$/\1 W=30 L=2 nf=6/
