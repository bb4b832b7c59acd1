# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: every unit of the Miller capacitors (the capm plates on
# z1 or z2) is drawn smaller, square and centred on the drawn plate, for
# 70 % of its capacitance (the twin of cc_halved.py, just past the limit),
# by the formula the generator sizes a unit with
# (C = 2 fF/um2 x (W + 0.15 um) x (L + 0.15 um), MimSize::of_farads in
# crates/cells/src/size.rs), computed from the drawn plate so that it
# holds whatever size the design gives Cc; the via3s the smaller plate no
# longer encloses by capm.4 go; the met3 and met4 plates stay as drawn.
# On the layout with Cc at 0.835 CL (the generator drawing the smaller
# unit whole) 0.70 gave 53.5-54.3 deg after the C-only extraction, 0.77
# 57.4-58.3 deg, 0.84 61.1-62.0 deg. With Cc at 0.92 CL (this script on
# the build of 9e6658e, the fault manifest's test at 8e35bbf) 0.77 gave
# 62.1 / 60.4 / 62.8 deg (tt / ss / ff) and 0.70 58.3 / 56.7 / 59.1 deg.
# The gate that must catch it: the phase margin row (pm) after extraction,
# at every corner, standing under its 60 deg but above 55 deg.
import math

from gdsedit import CAPM, CAPM_ENC_VIA3, GRID, VIA3, capm_rows, db, fail, gds_from_argv

SHARE = 0.70
g = gds_from_argv()
units = [(s, b) for row in capm_rows(g) for s, b, n in row if n in ("z1", "z2")]
if len(units) < 2:
    fail(f"{len(units)} Miller capacitor units found")
vias = g.boxes(VIA3)
for s, b in units:
    if b.width() != b.height():
        fail(f"the unit {b} is not square")
    side = b.width() / 1000.0
    new = (side + 0.15) * math.sqrt(SHARE) - 0.15
    cut = round((side - new) * 1000 / (2 * GRID)) * GRID
    if cut <= 0:
        fail("nothing to cut")
    small = b.enlarged(-cut, -cut)
    g.replace(CAPM, s, [small])
    keep = small.enlarged(-CAPM_ENC_VIA3, -CAPM_ENC_VIA3)
    for vs, v in vias:
        if v.inside(b) and not v.inside(keep):
            vs.delete()
    if not any(v.inside(keep) for _, v in g.boxes(VIA3)):
        fail(f"no via3 left on the unit {small}")
g.save()
