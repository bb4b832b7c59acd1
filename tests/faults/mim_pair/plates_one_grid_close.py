# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built mim_pair GDS.
# What it breaks: one unit of capacitor B (the first unit on b1 right of
# the top core row's first A unit on a1) moves one 5 nm grid step left,
# towards that A unit: every capm, met3, via3, met4 and via2 shape wholly
# inside its met3 bottom plate moves; its stubs stay (they still overlap
# the plates). Its plates then stand 5 nm closer to A's than Magic's
# capm.11 allows.
# The gate that must catch it: Magic DRC (capm.11); LVS and the layout
# check pass.
from gdsedit import CAPM, GRID, MET3, MET4, VIA2, VIA3, capm_rows, fail, gds_from_argv, plate_of

g = gds_from_argv()
rows = [r for r in capm_rows(g) if any(n == "a1" for _, _, n in r)]
if not rows:
    fail("no capm plate on a1")
row = rows[-1]
i = next(i for i, t in enumerate(row) if t[2] == "a1")
if i + 1 >= len(row) or row[i + 1][2] != "b1":
    fail("the unit right of the first A unit is not on b1")
_, plate = plate_of(g, row[i + 1][1])
n = 0
for lay in [CAPM, MET3, MET4, VIA2, VIA3]:
    for s, b in g.boxes(lay):
        if b.inside(plate):
            g.replace(lay, s, [b.moved(-GRID, 0)])
            n += 1
if n < 3:
    fail("the unit's plates were not found whole")
g.save()
