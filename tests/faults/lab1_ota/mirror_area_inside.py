# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: a met4 pad over each output's met3 trunk, two met2 level
# pitches (0.84 um) above the trunk's lowest via2 (the sinks' output
# level): a via3 with its met3 and met4 pads on the trunk and a met4 body
# 1 um wide over it; outp's pad 10.1 um tall against outn's 10 um (1 %, inside the 2 % tolerance).
# The gate that must catch it: none: every gate passes (the case just inside).
from gdsedit import mirror_pads

mirror_pads(10100, 0)
