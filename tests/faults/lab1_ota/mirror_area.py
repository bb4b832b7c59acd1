# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: a met4 pad over each output's met3 trunk, two met2 level
# pitches (0.84 um) above the trunk's lowest via2 (the sinks' output
# level): a via3 with its met3 and met4 pads on the trunk and a met4 body
# 1 um wide over it; outp's pad 10.5 um tall against outn's 10 um (5 % more met4 area).
# The gate that must catch it: the layout check (the mirror check's met4 area term), and nothing else.
from gdsedit import MET3, MET3_ENC_VIA3_END, MET4, VIA3, VIA3_W, db, fail, gds_from_argv, levels_on, others_near, trunk

LEN, OFF = 10500, 0
RISE = 2 * 420  # two met2 level pitches (crates/cells/src/wiring.rs)
g = gds_from_argv()
(_, tp), (_, tn) = trunk(g, "outp"), trunk(g, "outn")
if tp.center().x >= tn.center().x:
    fail("outp's trunk is not left of outn's")
y = levels_on(g, tp)[0] + RISE
if levels_on(g, tn)[0] + RISE != y:
    fail("the outputs' lowest levels differ")
for net, t, l, dx in (("outp", tp, LEN, OFF), ("outn", tn, 10000, 0)):
    x, w = t.center().x, t.width()
    v = db.Box(x - VIA3_W // 2, y - VIA3_W // 2, x + VIA3_W // 2, y + VIA3_W // 2)
    m3 = db.Box(x - w // 2, y - VIA3_W // 2 - MET3_ENC_VIA3_END, x + w // 2, y + VIA3_W // 2 + MET3_ENC_VIA3_END)
    pad = db.Box(x - w // 2, y - w // 2, x + w // 2, y + w // 2)
    body = db.Box(x - 500 + dx, y - w // 2, x + 500 + dx, y - w // 2 + l)
    if not m3.inside(t):
        fail(f"the via3's met3 pad leaves {net}'s trunk")
    if others_near(g, MET4, body + pad, (net,), 400) or others_near(g, VIA3, v, (), 200):
        fail(f"{net}'s met4 pad would come near other met4 or via3")
    g.add(VIA3, v)
    g.add(MET3, m3)
    g.add(MET4, pad)
    g.add(MET4, body)
g.save()
