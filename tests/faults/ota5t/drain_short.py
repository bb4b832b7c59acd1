# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: a met1 bar joins a met1 shape of net x (M1's drain) to
# one of net out (M2's drain): the nearest such pair that a straight bar
# 0.17 um wide can join, the two shapes extended along their length to it
# where needed, without coming within 0.14 um of any other met1. x and out
# become one net.
# The gate that must catch it: LVS.
from gdsedit import MET1, bridge, gds_from_argv

g = gds_from_argv()
bridge(g, MET1, "x", "out", 170)
g.save()
