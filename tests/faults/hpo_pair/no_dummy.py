# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built hpo_pair GDS.
# What it breaks: the dummy at the right end of the row (the rightmost
# resistor unit, both ends on vss) is deleted: its poly, resistor marker,
# contacts, li, met1 heads, implants and its met1 ties to the ring.
# The gate that must catch it: the layout check (dummy).
from gdsedit import delete_res_unit, fail, gds_from_argv, res_units

g = gds_from_argv()
body, top, bot = res_units(g)[-1]
if (top, bot) != ("vss", "vss"):
    fail(f"the rightmost unit is on {top}/{bot}, not a dummy on vss")
delete_res_unit(g, body, ties_to="right")
g.save()
