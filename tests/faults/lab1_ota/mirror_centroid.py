# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: a met4 pad over each output's met3 trunk, two met2 level
# pitches (0.84 um) above the trunk's lowest via2 (the sinks' output
# level): a via3 with its met3 and met4 pads on the trunk and a met4 body
# 1 um wide over it; outp's pad 0.6 um off its trunk towards the axis (the tolerance is 0.5 um).
# The gate that must catch it: the layout check (the mirror check's met4 x-centroid term), and nothing else.
from gdsedit import mirror_pads

mirror_pads(10000, 600)
