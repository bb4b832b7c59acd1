# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built hpo_pair GDS.
# What it breaks: every unit of resistor A (the chain from a1, walked
# through its links) is drawn with its body 9 per mille longer (0.9 %, inside netgen's 1 % tolerance (LVS matches)),
# the extra rounded to two 5 nm grid steps, centred on the design's
# body: poly, marker and implants grow at both ends, the heads' contacts,
# li and met1 move out with them; the links' vias stay.
# The gate that must catch it: the layout check (A's bodies longer than B's); LVS and DRC pass.
from gdsedit import GRID, POLY_RES, fail, gds_from_argv, lengthen_res_unit, res_chain

PERMILLE = 9
g = gds_from_argv()
for body in res_chain(g, "a1"):
    step = 2 * GRID
    extra = (body.height() * PERMILLE // 1000 + step // 2) // step * step
    if extra <= 0:
        fail("nothing to lengthen")
    lengthen_res_unit(g, body, extra)
g.save()
