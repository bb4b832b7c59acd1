# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: the input pair's p+ guard ring loses its tap: every tap
# shape of the p+ ring around the gates on inp and inn is deleted (its
# contacts and metal stay).
# The gate that must catch it: the layout check (guard ring).
from gdsedit import PSDM, delete_ring, gds_from_argv

g = gds_from_argv()
delete_ring(g, PSDM, ["inp", "inn"])
g.save()
