# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: the leftmost finger of M1 (gates on inp) is narrowed by
# 3 % of M1's total drawn width (rounded up to the 5 nm grid): its
# diffusion is notched under that gate alone, on the gate pad's side.
# The gate that must catch it: LVS (netgen compares the merged width
# with a 1 % tolerance: a property error).
from gdsedit import fail, gds_from_argv, notch, snap_up

g = gds_from_argv()
gates = g.gates("inp")
total = sum(x.height() for x in gates)
cut = snap_up(round(total * 0.03))
first = min(gates, key=lambda x: x.left)
if first.height() - cut < 420:
    fail("the finger would drop below 0.42 um")
notch(g, first, cut)
g.save()
