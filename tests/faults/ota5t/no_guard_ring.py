# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: the p+ guard ring around the nfets loses its tap: every
# tap shape of the p+ ring around the input pair's gates is deleted (its
# contacts and metal stay).
# The gate that must catch it: the layout check (guard ring).
from gdsedit import PSDM, delete_ring, gds_from_argv

g = gds_from_argv()
delete_ring(g, PSDM, ["inp", "inn"])
g.save()
