# mim_pair benches (ngspice 45 decks)

The test cell of MimCap and the placement layer: two MIM capacitors A and B
of four 5 x 5 um units each (ABBA over BAAB), ringed by shorted dummies, in
a p+ ring. Every bench drives the five ports `a1 a2 b1 b2 vss`: the top
plates (a1, b1) at the supply `{{VDD}}`, the bottom plates (a2, b2) at 0
through ammeters, vss at 0. On the contract of benches/README.md;
specs/mim_pair.toml names the bench and key of every row and check.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| cap.sp | AC at 1 MHz, 1 V on one top plate at a time, every other port at AC ground | `c_a_f`, `c_b_f` = \|i(bottom)\| / (2 pi f): the capacitance between that capacitor's two nets alone; `ratio_err` = c_a/c_b - 1 | rows c_a, c_a_max, ratio_err; checks against the kit's formula (schematic) and the formula plus Magic's double count (extracted) |
| cap_tran.sp | 1 V/us ramp on both top plates | `c_a_tran_f`, `c_b_tran_f` = mean bottom-plate current over the ramp's middle half / slope; `ratio_err_tran` | checks of c_a and ratio_err (time domain against AC) |
| mc.sp | `_mm` section, `setseed`, `reset` per draw, both plates driven | `draw.ratio_err.<k>` | row ratio_sigma (sigma); check against Pelgrom |

The extracted netlist holds Magic's coupling capacitors: what lies between
a capacitor's own two nets (its met4 top plate over the met3 inside capm,
which Magic counts besides the device, and wiring) adds to c_a_f; what
couples it to the other capacitor or to vss goes to AC ground and does not.
