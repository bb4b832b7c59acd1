# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built mim_pair GDS.
# What it breaks: the dummy unit at the right end of the top core row (the
# highest row holding a unit of A, its capm on a1) is deleted: every capm,
# met3, via3, met4 and via2 shape wholly inside its met3 bottom plate.
# The gate that must catch it: the layout check (dummy).
from gdsedit import CAPM, MET3, MET4, VIA2, VIA3, capm_rows, fail, footprint_delete, gds_from_argv, plate_of

g = gds_from_argv()
rows = [r for r in capm_rows(g) if any(n == "a1" for _, _, n in r)]
if not rows:
    fail("no capm plate on a1")
_, b, net = rows[-1][-1]
if net in ("a1", "b1"):
    fail(f"the top core row ends in a unit on {net}, not a dummy")
_, plate = plate_of(g, b)
if footprint_delete(g, plate, [CAPM, MET3, MET4, VIA2, VIA3]) < 3:
    fail("the dummy's plates were not found whole")
g.save()
