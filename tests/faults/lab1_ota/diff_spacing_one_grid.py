# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built lab1_ota GDS.
# What it breaks: in the input pair's upper row, the diffusion of M1's
# first unit (the leftmost with gates on inp) grows one 5 nm grid step to
# the left, towards the dummy: 265 nm against difftap.3's 270 nm (every
# unit gap of the row is drawn at the rule).
# The gate that must catch it: DRC in both decks (difftap.3 / diff/tap.3),
# and nothing else.
from gdsedit import DIFF, GRID, fail, gds_from_argv, row_of

g = gds_from_argv()
rows = row_of(g.gates("inp"))
if len(rows) != 2:
    fail(f"M1's gates lie in {len(rows)} rows")
s, d = g.diff_of(rows[1][0])
grown = d.dup()
grown.left -= GRID
g.replace(DIFF, s, [grown])
g.save()
