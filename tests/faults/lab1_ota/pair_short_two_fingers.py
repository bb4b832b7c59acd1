# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: one unit of M1 (the input pair's lower row, M1's first
# unit from the left, gates on inp) loses its two end fingers, one at each
# end, so it stays centred on its slot: its diffusion is cut back to the
# inner edges of its two end gates, those gates' poly fingers and the
# contacts left off the diffusion are deleted (the li and met1 over them
# stay). M1 has two fingers fewer.
# The gate that must catch it: the systematic offset row (offset_sys)
# after extraction, at every corner.
from gdsedit import DIFF, LICON, POLY, db, fail, gds_from_argv, row_of

g = gds_from_argv()
rows = row_of(g.gates("inp"))
if len(rows) != 2:
    fail(f"M1's gates lie in {len(rows)} rows")
s, d = g.diff_of(rows[0][0])
gates = sorted((x for x in g.gates("inp") if x.inside(d)), key=lambda x: x.left)
if len(gates) < 3:
    fail(f"the unit has {len(gates)} fingers")
short = db.Box(gates[0].right, d.bottom, gates[-1].left, d.top)
g.replace(DIFF, s, [short])
for gone in (gates[0], gates[-1]):
    fingers = [(ps, p) for ps, p in g.boxes(POLY) if p.left == gone.left and p.right == gone.right and p.overlaps(gone)]
    if len(fingers) != 1:
        fail(f"{len(fingers)} poly fingers over the end gate {gone}")
    fingers[0][0].delete()
for ls, l in g.boxes(LICON):
    if l.overlaps(d) and not l.inside(short):
        ls.delete()
g.save()
