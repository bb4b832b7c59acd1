# nquad benches (ngspice 45 decks)

The test cell of the placement layer's 2-D common centroid: an nfet pair
MA/MB (ABBA over BAAB) with dummies, in a p+ ring. Every bench drives the
six ports `da db ga gb s vss`: drains at the supply `{{VDD}}` (through
ammeters), gates at the input common mode `{{VCM}}`,
source and substrate at 0. On the contract of benches/README.md;
specs/nquad.toml names the bench and key of every row and check.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| op.sp | both gates at vcm, no feedback | `id_a`, `id_b`, `gm_a`, `gm_b` (both gates moved 1 mV), `offset_open_v` = (id_a - id_b) over the mean gm, device op points | check of offset_sys; the Pelgrom estimate |
| offset.sp | a 1e8 V/A servo moves gb until B carries A's current | `offset_sys_v` = v(gb) - v(ga) | row offset_sys |
| mc.sp | `_mm` section, `setseed`, `reset` per draw, offset.sp's servo | `draw.offset_v.<k>` | row offset_sigma (sigma); check against Pelgrom |
