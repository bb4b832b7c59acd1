# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: on the lowest met2 level where a track of outp and a
# track of outn end facing each other across a gap (the sinks' output
# level, between M8's last drain and M9's first), a met2 bar fills the gap.
# The gate that must catch it:  outp and outn become one net:LVS (pin matching).
from gdsedit import bridge_out_gap

bridge_out_gap("short")
