# Attempts at lab 2's noise transfer rows

The rows ntf_ra2 and ntf_op of specs/lab2_biquads.toml hold the baseband LPF
paper's eqs. 2 and 3 (section 2) against ngspice's `.noise` to 1 dB. The
table records them out of reach (`out_of_reach`, with the analysis) after the
attempts below; they stay in `make unmet`. Each attempt here is a patch on a
copy of tests/cases/lab2/reference.spice (attempt 1 is the reference itself).
These are designs, not faults: no test grades them (crates/flow/tests/
lab2_cases.rs::ntf_attempts_are_on_record_and_apply holds that they apply
and that the table names each).

| attempt | patch | ntf_ra2 tt / ss / ff (dB) | ntf_op tt / ss / ff (dB) | other rows |
|---|---|---|---|---|
| 1 | (the reference) | 2.22 / 1.96 / 2.45 | 3.08 / 2.58 / 3.36 | every row met |
| 2 | attempt2.patch | 2.24 / 2.35 / 2.90 | 3.10 / 2.97 / 3.82 | ripple 2.01 / 1.89 / 2.25 dB fails |
| 3 | attempt3.patch | 0.98 / 0.93 / 1.05 | 1.92 / 1.77 / 2.19 | fc_err 3.16 / 3.40 / 2.79 % fails (tt, ss) |
| 4 | attempt4.patch | 1.02 / 0.97 / 1.13 | 1.96 / 1.86 / 2.35 | every row met |

Run for each patch, on a copy of the reference (the table's [noise] groups
name the phase-lead resistors, XRCI2):

    cp tests/cases/lab2/reference.spice /tmp/a.spice
    patch /tmp/a.spice tests/cases/lab2_ntf_attempts/attempt3.patch
    target/debug/umcheck --spec specs/lab2_biquads.toml --work build/attempt3 /tmp/a.spice

The figures above are from those commands at c0de303 (2026-12-18), each umcheck with `--jobs 2`.

A half-circuit model of biquad 2 (one-pole OTAs of 105.7 MHz, 0.4 pF on
each OTA input, the paper's equations beside it) gave the same differences
to within 0.2 dB for attempts 1 to 3, and no phase-lead resistor bringing
both rows under 1 dB below a GBW of about 200 MHz (ntf_ra2) or at all up to
400 MHz (ntf_op, held up by the input capacitance); the model was a
throwaway script and is not in the repository.
