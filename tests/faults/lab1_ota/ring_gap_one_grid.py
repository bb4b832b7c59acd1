# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: the tap of the input pair's p+ guard ring is cut by one
# 5 nm grid step in the middle of its top side: the ring is open.
# The gate that must catch it: the layout check (guard ring).
import klayout.db as db
from gdsedit import GRID, PSDM, TAP, fail, gds_from_argv, ring_around, snap_down

g = gds_from_argv()
ring, _ = ring_around(g, PSDM, g.gates("inp") + g.gates("inn"))
top = ring.bbox().top
sides = [(s, b) for s, b in g.boxes(TAP) if b.top == top and (db.Region(b) - db.Region(ring)).is_empty() and b.width() > b.height()]
if len(sides) != 1:
    fail(f"{len(sides)} tap shapes make the ring's top side")
s, t = sides[0]
cx = snap_down(t.center().x)
g.replace(TAP, s, [db.Box(t.left, t.bottom, cx, t.top), db.Box(cx + GRID, t.bottom, t.right, t.top)])
g.save()
