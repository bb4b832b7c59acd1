# lab3_filter benches (ngspice 45 decks)

Lab 2's filter with lab 3's arrays in place of its eight capacitors
(crates/cells/src/lab3_cap_array/in_filter.rs), on the contract of
benches/README.md. The bench drives the 27 ports `vdd vss ibias inp inn
outp outn vcmref c1_0 .. c1_8 c2_0 .. c2_8 cb_en`: lab 2's, each array
code bit from its own source, and `cb_en` at the supply (the bypass on, as
the filter runs).

| file | circuit | prints | graded / checked |
|---|---|---|---|
| ac.sp | lab 2's ac bench at each of the two settings in one process: the codes (table params `code1_lo`, `code2_lo` at `set_lo`; `code1_hi`, `code2_hi` at `set_hi`) put on the pins by `alter`, then an AC sweep from 100 Hz to 30 fc | `fc_err_<s>`, `ripple_db_<s>`, `atten_db_<s>`, `dc_gain_err_db_<s>`, `f3db_hz_<s>` for s = lo, hi | rows fc_err_lo, fc_err_hi; shown: the rest |

`um build lab3_filter` took 15 s on one core at a7e6ed7 (the three
corners' ac runs).
