# DELIBERATE TEST BUG: not part of any design. A GNU sed -E script that
# the fault manifest's test (crates/flow/tests/fault_manifest.rs) applies
# to a copy of the graded R+C netlist of lab1_ota
# (build/lab1_ota/lab1_ota.pex.spice).
# What it breaks: the gates of the second stage's M6 (every pfet finger
# between vdd and outp whose gate is on d1) are taken off d1's wiring,
# joined in one node, and tied to d1 through a single 2 kohm resistor.
# The gate that must catch it: the phase-margin row (pm), at every corner.
/^X[0-9]+ (outp\.[nt][0-9]+ d1\.[nt][0-9]+ vdd|vdd\.[nt][0-9]+ d1\.[nt][0-9]+ outp)\.[nt][0-9]+ vdd\.[nt][0-9]+ sky130_fd_pr__pfet_01v8 /s/ d1\.[nt][0-9]+ / d1_gatebug /
0,/^\.ends/s/^\.ends/Rgatebug d1 d1_gatebug 2k\n.ends/
