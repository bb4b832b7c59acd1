# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built mim_pair GDS.
# What it breaks: one unit of capacitor A (the top core row's first A
# unit, its capm on a1) is deleted: every capm, met3, via3, met4 and via2
# shape wholly inside its met3 bottom plate; its stubs stay, dangling.
# The gate that must catch it: LVS (a device missing).
from gdsedit import CAPM, MET3, MET4, VIA2, VIA3, capm_rows, fail, footprint_delete, gds_from_argv, plate_of

g = gds_from_argv()
rows = [r for r in capm_rows(g) if any(n == "a1" for _, _, n in r)]
if not rows:
    fail("no capm plate on a1")
_, b, _ = next(t for t in rows[-1] if t[2] == "a1")
_, plate = plate_of(g, b)
if footprint_delete(g, plate, [CAPM, MET3, MET4, VIA2, VIA3]) < 3:
    fail("the unit's plates were not found whole")
g.save()
