# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: on the lowest met2 level where a track of outp and a
# track of outn end facing each other across a gap (the sinks' output
# level, between M8's last drain and M9's first), the two tracks are drawn on until they stand m2.2 (0.14 um) apart, symmetric about their gap's middle.
# The gate that must catch it:  no short:none: every gate passes (the case just inside).
from gdsedit import MET2, MET2_SPACE, GRID, boxes_of_net, db, fail, gds_from_argv, others_near, snap_down

KIND = "inside"
g = gds_from_argv()
found = []
for _, a in boxes_of_net(g, MET2, "outp"):
    for _, b in boxes_of_net(g, MET2, "outn"):
        if a.bottom == b.bottom and a.top == b.top and a.right < b.left:
            gap = db.Box(a.right, a.bottom, b.left, a.top)
            if not others_near(g, MET2, gap, ("outp", "outn"), MET2_SPACE):
                found.append(gap)
if not found:
    fail("no facing outp/outn met2 tracks with a free gap between them")
gap = min(found, key=lambda x: (x.bottom, x.width()))
xa, xb, y0, y1 = gap.left, gap.right, gap.bottom, gap.top
mid = snap_down((xa + xb) // 2)
if KIND == "short":
    pieces = [db.Box(xa, y0, xb, y1)]
elif KIND == "one_grid":
    pieces = [db.Box(xa, y0, mid + GRID, y1), db.Box(mid, y0, xb, y1)]
else:
    h = MET2_SPACE // 2
    if mid - h <= xa or mid + h >= xb:
        fail("the gap is too narrow for the inside case")
    pieces = [db.Box(xa, y0, mid - h, y1), db.Box(mid + h, y0, xb, y1)]
for p in pieces:
    g.add(MET2, p)
g.save()
