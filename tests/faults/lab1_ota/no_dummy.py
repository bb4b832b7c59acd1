# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: the dummy at the right end of the input pair's upper row
# is deleted: every diffusion, poly, contact, li and met1 shape wholly
# inside its footprint (its diffusion and the poly over it).
# The gate that must catch it: the layout check (dummy).
from gdsedit import delete_dummy, gds_from_argv

g = gds_from_argv()
delete_dummy(g, ["inp", "inn"], "vss", 1, "right")
g.save()
