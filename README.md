# ultramatch-labs

Graded analog design labs on SKY130 for course staff, cut from one
reconfigurable active-RC transmit baseband filter (4th-order 0.1 dB Chebyshev
low-pass, two Tow-Thomas biquads). Each lab has a reference circuit that meets
its specification over corners and mismatch, is DRC- and LVS-clean and still
meets it after extraction; a student template; and a checker that grades a
student's netlist. The theme throughout is matching and offset.

Status: the spine. One small cell, the five-transistor OTA `ota5t`, travels
the whole road every lab block will travel: generator, benches, layout, DRC,
LVS, extraction, grading. Lab 1's table is written (`specs/lab1_ota.toml`);
no circuit meets it yet, so all its binding rows stand in `make unmet`.

## Two commands

    make        # every reference block through every gate; prints its datasheet
    make test   # every test (what CI runs: .ci/run)

Both start with the one set-up step, `scripts/setup`, which installs what the
machine lacks (ngspice, Magic, Netgen, KLayout, cargo) and stops with a
`nokit:` line when `$PDK_ROOT` holds no sky130A kit. After `make`,
`build/ota5t/` holds `ota5t.gds`, `ota5t.spice` (schematic), `ota5t.lef`, the
extracted netlist `ota5t.pex.spice`, every tool report in its run folder, and
`datasheet.md`; the delivered copies are `datasheets/ota5t.md` and
`datasheets/ota5t.lef`.

Other targets: `make unmet` (the one list of binding figures not yet met),
`make mc` (300-run Monte Carlo), `make release-check` (fails while the unmet
list holds a row: no release is cut then).

Grade a netlist by hand:

    target/debug/umcheck --spec specs/ota5t.toml --work build/check mine.spice

It prints each row at each corner with figure, limit, margin and pass/fail,
and exits 0 (pass), 1 (fail, also for a netlist it refuses, with the reason)
or 2 (no kit, bad table). The template students start from is
`labs/spine/ota5t_template.spice`.

Plant a fault and watch its gate catch it:

    target/debug/um views ota5t build/f --fault no-dummy   # or drain-short, diff-spacing-cut,
    target/debug/um signoff ota5t build/f --no-pex         # diff-spacing-one-grid, no-guard-ring, width-off

## Gates

| gate | tool | passes when |
|---|---|---|
| DRC | KLayout, the kit's `sky130A_mr.drc` with feol, beol, offgrid, floating_met on | zero items in the report |
| DRC | Magic 8.3 `drc(full)` | zero boxes in `drc listall why` |
| LVS | Magic extraction + netgen with the kit's `sky130A_setup.tcl` | "Circuits match uniquely." with no property, pin or net errors |
| layout check | `crates/signoff` on the GDS | guard rings closed around what they guard, a dummy at each end of the pair, A and B centroids within 10 nm, implant and NPC enclosures held |
| LEF check | lef21 read-back | macro, size, and one pin per port on its labelled metal |
| figures | ngspice 45 benches at tt, ss, ff and a 30-run mismatch Monte Carlo | every binding row of the spec table, before and after extraction (Magic, coupling C) |

Each gate has tests that a planted fault or a figure just past its limit
fails it (`crates/flow/tests/`, `crates/signoff/tests/`,
`crates/checker/tests/`).

## Layout of the repository

| folder | holds |
|---|---|
| `crates/kit` | the kit's facts: where it is (`nokit` otherwise), GDS layers, drawing rules, model names, corners |
| `crates/layout` | geometry and devices (`Mos`, guard rings), GDS (gds21) and LEF (lef21) writers |
| `crates/netlist` | SPICE subcircuits: typed devices out, a tolerant reader for students' files in |
| `crates/cells` | cell descriptions: sizing (gm/ID), devices and placement; one description writes SPICE, GDS and LEF |
| `crates/sim` | ngspice runs: one run folder per worker, its own `.spiceinit`, benches filled in, figures parsed |
| `crates/signoff` | KLayout and Magic DRC, Magic extraction, netgen LVS, the layout check, the LEF check; Tcl beside it |
| `crates/checker` | `umcheck`: grades a netlist against a spec table |
| `crates/flow` | `um`: the reference flow, datasheet and unmet list |
| `benches/` | ngspice control scripts |
| `specs/` | one spec table per block: limit, sense, unit, binding or stretch, the brief's figure, a reason if revised |
| `datasheets/` | one datasheet per block, written by `make` |
| `tests/cases/` | inputs the project writes (student netlists with their expected grade) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |
| `labs/` | student templates |

## Tools and packages

ngspice 45 with the kit's combined model library
(`libs.tech/combined/sky130.lib.spice`; each run loads a copy cut down at run
time to the sections and devices the deck uses, written under `build/` and
shown by `crates/sim/tests/cut_library.rs` to give the full library's numbers), Magic 8.3, Netgen 1.5, KLayout 0.30
with the kit's `sky130A_mr.drc` (feol, beol, offgrid and floating_met on).
Rust crates gds21 and lef21, as the brief names them, are served by
crates.io; no substitution was needed.
