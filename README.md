# ultramatch-labs

Graded analog design labs on SKY130 for course staff, cut from one
reconfigurable active-RC transmit baseband filter (4th-order 0.1 dB Chebyshev
low-pass, two Tow-Thomas biquads). Each lab has a reference circuit that meets
its specification over corners and mismatch, is DRC- and LVS-clean and still
meets it after extraction; a student template; and a checker that grades a
student's netlist. The theme throughout is matching and offset.

Status:
- the spine: the five-transistor OTA `ota5t` travels the whole road every lab
  block will travel: generator, benches, layout, DRC, LVS, extraction,
  grading (stage `gated`);
- lab 1, `lab1_ota`, the fully differential two-stage Miller OTA with CMFB,
  at stage `schematic`: sized by the gm/ID code a student reads
  (`crates/cells/src/lab1_ota/sizing.rs`, with the kit's own tables in
  `benches/gmid/tables`), it meets every binding row of its table before
  layout at tt, ss, ff and in the Monte Carlo; its table passed the first
  milestone (limits fixed, `specs/milestones/lab1_ota.toml`). Its binding
  rows stay in `make unmet` until they are met after extraction (the layout
  is a later issue).

## Two commands

    make        # every reference block through every gate; prints its datasheet
    make test   # every test (what CI runs: .ci/run)

Both start with the one set-up step, `scripts/setup`, which installs what the
machine lacks (ngspice, Magic, Netgen, KLayout, cargo) and stops with a
`nokit:` line when `$PDK_ROOT` holds no sky130A kit. After `make`,
`build/ota5t/` holds `ota5t.gds`, `ota5t.spice` (schematic), `ota5t.lef`, the
extracted netlist `ota5t.pex.spice`, every tool report in its run folder, and
`datasheet.md`; the delivered copies are `datasheets/ota5t.md` and
`datasheets/ota5t.lef`. `build/lab1_ota/` holds `lab1_ota.spice` and its
runs; `datasheets/lab1_ota.md` gives every row at tt, ss, ff and the Monte
Carlo, the hand figure beside it, the cross-checks, the milestone decision
per row and the worst case over 45 PVT points (`make` runs `make pvt`).

Other targets: `make unmet` (the one list of binding figures not yet met),
`make mc` (300-run Monte Carlo), `make pvt` (the reference schematics at
5 processes x 3 temperatures x 3 supplies), `make gmid` (regenerate the gm/ID
tables from the kit), `make release-check` (fails while the unmet list holds
a row: no release is cut then).

Grade a netlist by hand:

    target/debug/umcheck --spec specs/ota5t.toml --work build/check mine.spice

    target/debug/umcheck --spec specs/lab1_ota.toml --work build/check mine.spice

It prints each row at each corner with figure, limit, margin and pass/fail,
then how many of the table's cross-checks agree (not graded), and exits 0
(pass), 1 (fail, also for a netlist it refuses, with the reason) or 2 (no
kit, a bad or planned table, benches that do not drive the table's ports:
refused before anything runs). The templates students start from are
`labs/spine/ota5t_template.spice` and `labs/lab1/lab1_ota_template.spice`
(which explains the CMFB sense ports and the start-up bench).

## Benches are data

Each block's benches are ngspice decks in `benches/<block>/` (the contract
is `benches/README.md`). Its spec table names, for every row, the bench and
the result key that give the figure (and, for a Monte Carlo row, the
statistic of the draws), and for every cross-check the two figures, or a
figure and an op-point estimate (Pelgrom on the matched pairs the table
names, eq. 8's thermal noise with the kit's gamma, slew as I/C), with the
ratio or difference they must agree to. `crates/sim` runs whatever a table
names and knows no block, bench or device by name; a table whose benches do
not drive exactly its ports, or whose stage is `planned`, is refused before
any run.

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
| figures | ngspice 45 benches at tt, ss, ff and a 30-run mismatch Monte Carlo | every binding row of the spec table, before and after extraction (Magic, coupling C); a block at stage schematic before layout |
| cross-checks | the table's independent benches and estimates | every check at every corner agrees with its figure (ratio or difference from the table) |

Each gate has tests that a planted fault or a figure just past its limit
fails it (`crates/flow/tests/`, `crates/signoff/tests/`,
`crates/checker/tests/`).

## Layout of the repository

| folder | holds |
|---|---|
| `crates/kit` | the kit's facts: where it is (`nokit` otherwise), GDS layers, drawing rules, model names, corners, MIM and poly-resistor formulas |
| `crates/spec` | spec tables: rows, checks, estimates, milestone, grading of one figure |
| `crates/gmid` | the gm/ID tables of the kit's fets: their generator (`benches/gmid/sweep.sp`) and reader |
| `crates/layout` | geometry and devices (`Mos`, guard rings), GDS (gds21) and LEF (lef21) writers |
| `crates/netlist` | SPICE subcircuits: typed devices out, a tolerant reader for students' files in |
| `crates/cells` | cell descriptions: sizing (gm/ID), devices and placement; one description writes SPICE, GDS and LEF (`ota5t`, `lab1_ota`) |
| `crates/sim` | ngspice runs of the benches a table names: one run folder per worker, its own `.spiceinit`, benches filled in, figures, draws and estimates |
| `crates/signoff` | KLayout and Magic DRC, Magic extraction, netgen LVS, the layout check, the LEF check; Tcl beside it |
| `crates/checker` | `umcheck`: grades a netlist against a spec table |
| `crates/flow` | `um`: the reference flow, datasheet, PVT sweep and unmet list |
| `benches/` | ngspice decks, one folder per block (`ota5t`, `lab1_ota`), and `gmid/` (the sweep bench and its tables) |
| `specs/` | one spec table per block: limit, sense, unit, binding or stretch, the brief's figure, a reason if revised or added, the bench and key of each row, the cross-checks; `specs/milestones/` the frozen copies |
| `datasheets/` | one datasheet per block, written by `make` |
| `tests/cases/` | inputs the project writes (student netlists with their expected grade) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |
| `labs/` | student templates |

## Tools and packages

ngspice 45 with the kit's combined model library
(`libs.tech/combined/sky130.lib.spice`; each run loads a copy cut down at run
time to the sections and devices the deck uses, the fets, MIM capacitors and
poly resistors with everything they reach, written under `build/` and
shown by `crates/sim/tests/cut_library.rs` to give the full library's numbers), Magic 8.3, Netgen 1.5, KLayout 0.30
with the kit's `sky130A_mr.drc` (feol, beol, offgrid and floating_met on).
Rust crates gds21 and lef21, as the brief names them, are served by
crates.io; no substitution was needed. The gm/ID tables are read with the
`csv` crate.
