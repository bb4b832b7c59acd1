# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built hpo_pair GDS.
# What it breaks: every unit of resistor A (the chain from a1, walked
# through its links) is drawn with its body 11 per mille longer (1.1 %, past netgen's 1 % tolerance on the merged series length),
# the extra rounded to two 5 nm grid steps, centred on the design's
# body: poly, marker and implants grow at both ends, the heads' contacts,
# li and met1 move out with them; the links' vias stay.
# The gate that must catch it: LVS (a property error); DRC stays clean.
from gdsedit import GRID, POLY_RES, fail, gds_from_argv, lengthen_res_unit, res_chain

PERMILLE = 11
g = gds_from_argv()
for body in res_chain(g, "a1"):
    step = 2 * GRID
    extra = (body.height() * PERMILLE // 1000 + step // 2) // step * step
    if extra <= 0:
        fail("nothing to lengthen")
    lengthen_res_unit(g, body, extra)
g.save()
