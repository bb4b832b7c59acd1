# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built hpo_pair GDS.
# What it breaks: one unit of resistor A is deleted (the second of A's
# chain from its a1 end, walked through the links): its poly, resistor
# marker, contacts, li, met1 heads and implants; the vias and met2 of the
# links to it stay. A's chain is open there.
# The gate that must catch it: LVS (DRC stays clean).
from gdsedit import delete_res_unit, gds_from_argv, res_chain

g = gds_from_argv()
delete_res_unit(g, res_chain(g, "a1")[1])
g.save()
