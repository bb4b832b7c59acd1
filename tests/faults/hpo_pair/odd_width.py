# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built hpo_pair GDS.
# What it breaks: one unit of resistor A (the second of A's chain from its
# a1 end) is drawn 10 nm wider to the right, 1.42 um, a width the kit
# does not list: its poly, marker and the implants reaching its right
# edge grow; its contacts stay.
# The gate that must catch it: LVS (Magic extracts the generic
# res_high_po device); DRC stays clean.
from gdsedit import NPC, POLY, POLY_RES, PSDM, RPM, db, fail, gds_from_argv, res_chain, res_unit_shapes

WIDEN = 10
g = gds_from_argv()
body = res_chain(g, "a1")[1]
poly, shapes = res_unit_shapes(g, body)
n = 0
for lay in [POLY, POLY_RES, RPM, PSDM, NPC]:
    for s, b in shapes[lay]:
        if b.right >= poly.right:
            g.replace(lay, s, [db.Box(b.left, b.bottom, b.right + WIDEN, b.top)])
            n += 1
if n < 2:
    fail("the unit's poly and marker were not found")
g.save()
