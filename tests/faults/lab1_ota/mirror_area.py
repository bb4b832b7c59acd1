# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: a met4 pad over each output's met3 trunk, two met2 level
# pitches (0.84 um) above the trunk's lowest via2 (the sinks' output
# level): a via3 with its met3 and met4 pads on the trunk and a met4 body
# 1 um wide over it; outp's pad 10.5 um tall against outn's 10 um (5 % more met4 area).
# The gate that must catch it: the layout check (the mirror check's met4 area term), and nothing else.
from gdsedit import mirror_pads

mirror_pads(10500, 0)
