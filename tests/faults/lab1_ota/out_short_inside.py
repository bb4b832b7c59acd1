# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: on the lowest met2 level where a track of outp and a
# track of outn end facing each other across a gap (the sinks' output
# level, between M8's last drain and M9's first), the two tracks are drawn on until they stand m2.2 (0.14 um) apart, symmetric about their gap's middle.
# The gate that must catch it:  no short:none: every gate passes (the case just inside).
from gdsedit import bridge_out_gap

bridge_out_gap("inside")
