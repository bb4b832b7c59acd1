# ota5t: Five-transistor OTA (spine cell)

Written by `make` from specs/ota5t.toml and the runs under build/ota5t/; do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 10.000 uA. Ports: vdd vss ibias inp inn out.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner.

Each cell: figure (margin to the limit; negative is a miss). pre = schematic, post = Magic extraction.

| row | kind | limit | brief | tt pre | tt post | ss pre | ss post | ff pre | ff post |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 30.00 dB | 30.00 dB | 42.70 dB (+12.70 dB) | 42.70 dB (+12.70 dB) | 41.64 dB (+11.64 dB) | 41.64 dB (+11.64 dB) | 42.97 dB (+12.97 dB) | 42.98 dB (+12.98 dB) |
| gbw | binding | >= 10.000 MHz | 10.000 MHz | 20.354 MHz (+10.354 MHz) | 19.771 MHz (+9.771 MHz) | 16.554 MHz (+6.554 MHz) | 15.985 MHz (+5.985 MHz) | 23.861 MHz (+13.861 MHz) | 23.338 MHz (+13.338 MHz) |
| pm | binding | >= 60.00 deg | 60.00 deg | 77.45 deg (+17.45 deg) | 77.12 deg (+17.12 deg) | 78.28 deg (+18.28 deg) | 77.92 deg (+17.92 deg) | 77.14 deg (+17.14 deg) | 76.83 deg (+16.83 deg) |
| offset_sys | binding | <= 3.000 mV | 3.000 mV | 1.025 mV (+1.975 mV) | 1.025 mV (+1.975 mV) | 1.409 mV (+1.591 mV) | 1.410 mV (+1.590 mV) | 420.456 uV (+2.580 mV) | 421.096 uV (+2.579 mV) |
| offset_sigma | binding | <= 2.000 mV | 2.000 mV | 617.352 uV (+1.383 mV) | 960.630 uV (+1.039 mV) | | | | |
| idd | binding | <= 60.000 uA | 60.000 uA | 38.517 uA (+21.483 uA) | 38.517 uA (+21.483 uA) | 38.811 uA (+21.189 uA) | 38.680 uA (+21.320 uA) | 38.128 uA (+21.872 uA) | 38.312 uA (+21.688 uA) |

Cross-checks: each figure / the same figure from an independent bench (pre-layout, post-layout).

| check | tt | ss | ff |
|---|---|---|---|
| GBW: AC / small-step settling | 20.354 MHz / 22.683 MHz; 19.771 MHz / 22.115 MHz | 16.554 MHz / 18.381 MHz; 15.985 MHz / 17.859 MHz | 23.861 MHz / 26.525 MHz; 23.338 MHz / 26.011 MHz |
| DC gain: AC / DC sweep slope | 42.70 dB / 42.70 dB; 42.70 dB / 42.70 dB | 41.64 dB / 41.64 dB; 41.64 dB / 41.64 dB | 42.97 dB / 42.97 dB; 42.98 dB / 42.97 dB |
| PM: loop-gain probe / open-loop phase | 77.45 deg / 75.39 deg; 77.12 deg / 74.85 deg | 78.28 deg / 76.24 deg; 77.92 deg / 75.69 deg | 77.14 deg / 75.03 deg; 76.83 deg / 74.55 deg |
| supply current: op / transient average | 38.517 uA / 38.515 uA; 38.517 uA / 38.515 uA | 38.811 uA / 38.809 uA; 38.680 uA / 38.678 uA | 38.128 uA / 38.126 uA; 38.312 uA / 38.310 uA |
| offset sigma: Monte Carlo / Pelgrom (tt op point) | 617.352 uV / 936.130 uV; 960.630 uV / 936.130 uV |  |  |

Hand analysis (the sizing code's gm/ID model) against the pre-layout benches:

| figure | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| DC gain | tt | 43.08 dB | 42.70 dB | -0.38 dB |
| GBW | tt | 20.175 MHz | 20.354 MHz | 1.01 |
| GBW | ss | 15.354 MHz | 16.554 MHz | 1.08 |
| phase margin | tt | 77.98 deg | 77.45 deg | -0.53 deg |
| systematic offset | ss | 1.781 mV | -1.409 mV | 0.79 |
| supply current | tt | 40.000 uA | 38.517 uA | 0.96 |
| offset sigma (Pelgrom) | mc | 934.815 uV | 617.352 uV | 0.66 |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode c, cthresh 0.
