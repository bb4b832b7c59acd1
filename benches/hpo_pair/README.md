# hpo_pair benches (ngspice 45 decks)

The test cell of `PolyRes` and the placement layer's one-row common
centroid: two res_high_po_1p41 resistors A and B, each four 1.41 x 10 um
units in series, interdigitated ABBAABBA with a dummy unit at both ends, in
a p+ ring. Every bench drives the five ports `a1 a2 b1 b2 vss`: each
resistor's first end (a1, b1) at the supply `{{VDD}}` through an ammeter,
its second end (a2, b2) at 0 through another, the substrate and the dummies
(vss) at 0. On the contract of benches/README.md; specs/hpo_pair.toml names
the bench and key of every row and check.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| res.sp | op point, R = (v(a1) - v(a2)) / i(va1), likewise B | `r_a_ohm`, `r_b_ohm`, `ratio_err` = R_A / R_B - 1 | rows r_a, r_a_max (min and max), ratio_err; checks against the kit's formula (estimates r_a_kit, r_b_kit) |
| res_ac.sp | 1 V AC in series with each first end at 1 kHz, R = 1 / \|i\| at the second end | `r_a_ac_ohm`, `r_b_ac_ohm`, `ratio_err_ac` | checks r_a_ac and ratio_ac against res.sp: an AC solution, not the DC one |
| mc.sp | `_mm` section, `setseed`, `reset` per draw, res.sp's op point | `draw.ratio_err.<k>` | row ratio_sigma (sigma); check against Pelgrom (estimate ratio_sigma_kit) |

The supply and temperature are the corner's: the resistance moves with the
process (ll, hh sheet resistance) and with the body's temperature
coefficient; at 1.8 V a resistor carries about 0.18 mA. Post-layout, the
DUT is Magic's C-only extraction: wire resistance is not in it, so the
post-layout ratio error is the layout's unit count and lengths, and the
parasitic capacitance shows only in res_ac.sp (far below its pole at 1 kHz).
