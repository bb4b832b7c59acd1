# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: a met1 bar joins a met1 strap of net x (M1's drain) to
# the nearest met1 strap of net out (M2's drain), touching no other met1:
# x and out become one net.
# The gate that must catch it: LVS.
from gdsedit import MET1, bridge, gds_from_argv

g = gds_from_argv()
bridge(g, MET1, "x", "out", 170)
g.save()
