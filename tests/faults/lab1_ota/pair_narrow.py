# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: one unit of M1 (the input pair's lower row, M1's first
# unit from the left, gates on inp) has every finger narrowed, its
# diffusion notched under each gate on the gate pad's side (sources and
# drains stay whole), so that M1's total width is 1.2 % short (each
# finger by 1.2 % of M1's total over the unit's fingers, rounded up to
# the grid). ln(1/(1-0.012)) against the two-finger fault's ln(16/14)
# gave 0.67 mV at tt, 0.92 at ss, 0.57 at ff after extraction when the
# share was set (the generator drew the unit with narrower fingers, its
# sources and drains narrower too): just past the row's 0.5 mV.
# The gate that must catch it: the systematic offset row (offset_sys)
# after extraction, at every corner.
from gdsedit import fail, gds_from_argv, notch, row_of, snap_up

SHARE = 0.012
g = gds_from_argv()
total = sum(x.height() for x in g.gates("inp"))
rows = row_of(g.gates("inp"))
if len(rows) != 2:
    fail(f"M1's gates lie in {len(rows)} rows")
_, d = g.diff_of(rows[0][0])
unit = [x for x in rows[0] if x.inside(d)]
cut = snap_up(round(total * SHARE / len(unit)))
for x in sorted(unit, key=lambda b: b.left, reverse=True):
    notch(g, x, cut)
g.save()
