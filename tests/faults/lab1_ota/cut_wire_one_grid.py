# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: the met3 trunk of net tail, midway between its two
# lowest met2 levels (the tail devices' level in the bias band and the
# input pair's lower level): a cut one 5 nm grid step long is made in it.
# The gate that must catch it:  the tail splits in two nets:LVS (the number of nets).
from gdsedit import GRID, MET3, db, fail, gds_from_argv, levels_on, snap_down, trunk

KIND = "one_grid"
MET3_W = 300  # m3.1
g = gds_from_argv()
s, t = trunk(g, "tail")
ys = levels_on(g, t)
if len(ys) < 2:
    fail(f"the tail trunk has {len(ys)} levels")
ym = snap_down((ys[0] + ys[1]) // 2)
c0, c1 = (ym, ym + GRID) if KIND == "one_grid" else (ym - 500, ym + 500)
if c0 - 300 < ys[0] or c1 + 300 > ys[1]:
    fail("the levels are too close for the cut")
cut = db.Box(t.left, c0, t.right, c1)
for _, b in g.boxes(MET3):
    if b != t and b.overlaps(cut):
        fail(f"another met3 shape {b} bridges the cut")
pieces = [db.Box(t.left, t.bottom, t.right, c0), db.Box(t.left, c1, t.right, t.top)]
if KIND == "inside":
    x = t.center().x
    pieces.append(db.Box(x - MET3_W // 2, c0, x + MET3_W // 2, c1))
g.replace(MET3, s, pieces)
g.save()
