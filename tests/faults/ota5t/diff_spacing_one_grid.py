# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: the diffusion of M1's left unit (gates on inp) grows to
# the right until it stands 265 nm, one 5 nm grid step under difftap.3's 270 nm from the diffusion of
# the M2 unit beside it (gates on inn).
# The gate that must catch it: KLayout DRC.
from gdsedit import DIFF, fail, gds_from_argv

SPACE = 265
g = gds_from_argv()
a = sorted({g.diff_of(x)[1].left: g.diff_of(x) for x in g.gates("inp")}.values(), key=lambda sb: sb[1].left)
b = [g.diff_of(x)[1] for x in g.gates("inn")]
s, d = a[0]
right = [x for x in b if x.left > d.right and x.bottom < d.top and x.top > d.bottom]
if not right:
    fail("no M2 diffusion right of M1's left unit")
n = min(right, key=lambda x: x.left)
if n.left - d.right <= SPACE:
    fail(f"the gap is already {n.left - d.right} nm")
grown = d.dup()
grown.right = n.left - SPACE
g.replace(DIFF, s, [grown])
g.save()
