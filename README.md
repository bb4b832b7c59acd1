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
  at stage `gated`: sized by the gm/ID code a student reads
  (`crates/cells/src/lab1_ota/sizing.rs`, with the kit's own tables in
  `benches/gmid/tables`), drawn whole as one cell (below), clean in both
  DRC decks, LVS and the layout check, and meeting every binding row of its
  table on its R+C extraction at tt, ss, ff, in the Monte Carlo and at all
  45 PVT points, every binding row with at least 10 % margin at its worst
  corner (the least: the phase margin, 69.4 deg at ff against 60, 15.7 %;
  `datasheets/lab1_ota.md`, `um build lab1_ota` at 9e6658e) but, since the
  Monte Carlo's draws are keyed to the devices, the offset sigma after
  extraction: 931.8 uV over the table's 30 draws, 6.8 % (742.0 uV, 25.8 %,
  over 300: a known miss in `tests/cases/misses.toml`; `um build lab1_ota`
  at dc8b080); its table
  passed the first milestone (limits fixed,
  `specs/milestones/lab1_ota.toml`); handed out as a course would
  (`labs/lab1/README.md`, the lab sheet, its table written from the spec
  table): the xschem symbol `labs/lab1/lab1_ota.sym`, the student's
  template and the testbench schematic, the reference as a schematic of
  the kit's symbols written by the generator (`build/lab1_ota/lab1_ota.sch`,
  whose stock xschem netlist grades with the generator's figures to the
  last digit), and a behavioural Verilog-A model `labs/lab1/lab1_ota.va`
  (OpenVAF, OSDI in ngspice) fitted per corner to the reference and held
  to its figures by the same benches (the datasheet's "Behavioural model");
- the devices and the placement layer every lab's matching rests on, each
  through every gate in a test cell of its own (stage `gated`): `nquad`, an
  nfet pair ABBA over BAAB with end dummies in a p+ ring; `mim_pair`, two
  MIM capacitors of four units each, ABBA over BAAB, ringed by shorted
  dummy units; `hpo_pair`, two res_high_po resistors of four series units,
  interdigitated ABBAABBA with end dummies. Their figures (capacitance,
  resistance, offset, ratio error, mismatch sigma) are held against the
  kit's own formulas and Pelgrom with the kit's constants;
- lab 2, `lab2_biquads`, at stage `schematic` (part 1: the response):
  the 4th-order 0.1 dB Chebyshev prototype synthesized in code a student
  reads (`crates/filter`: epsilon, the poles, each section's f0 and Q, the
  fully differential Tow-Thomas mapping with the baseband LPF paper's Ra, Rb, RQ and C
  (section 2, Fig. 1),
  whole res_high_po and cap_mim_m3_1 units for the twelve settings, the
  pre-distortion for the OTA's finite GBW), built at 3.6 MHz as two
  biquads on four lab1_ota at transistor level, and graded at tt, ss with
  the kit's hh resistors and capacitors, ff with ll, and in the Monte
  Carlo: every binding row of the response met before layout, the least
  margin the stopband's (23.43 dB at ss against 22, 6.5 %), each figure
  held against a transient and the output offset against lab 1's Pelgrom
  offset through the filter's DC noise gains (`datasheets/lab2_biquads.md`,
  `um build lab2_biquads` at 06ec7d1, as every lab 2 figure of this
  paragraph; limits confirmed at lab 2's milestone,
  `specs/milestones/lab2_biquads.toml`).
  Part 2, the noise: the noise bench prints every device's `.noise`
  contribution, grouped by instance as the table's `[noise]` says; eqs. 2
  and 3 of the baseband LPF paper (section 2) in `crates/filter/src/noise.rs`
  with the circuit's values at each corner and the last OTA's input noise
  from lab 1's noise bench (run by the checker on the subcircuit XOTA22
  calls) agree with `.noise` to 0.02 dB in the flat passband (10 to 40
  kHz, every corner) and part near
  the high-Q pole, 2.0 to 2.5 dB (Ra2) and 2.6 to 3.4 dB (the last op-amp)
  against the table's 1 dB: the reference is pre-distorted for the OTA's
  GBW and the equations assume ideal op-amps (rows ntf_ra2 and ntf_op
  missed, a known miss in `tests/cases/misses.toml`; `um build
  lab2_biquads` reports them FAIL). The last op-amp and Ra2 give 75 to 94 %
  of the output noise power at 14.4 MHz (noise_share met), ranked in the
  checker's output and the datasheet. The student kit (`labs/lab2/`: SPICE
  and xschem templates, the lab sheet) and the checker, proved on
  `tests/cases/lab2/` (a filter designed apart, a planted fault per binding
  row, the DC gain error, the cut-off error and the stopband each at its
  limit and just past it); no layout yet;
- lab 3, `lab3_cap_array`, at stage `schematic` (part 1: the array): the
  9-bit binary-weighted cap_mim_m3_1 array with nfet_01v8 switches in code
  a student reads (`crates/cells/src/lab3_cap_array`: lab 2's codes for
  the twelve settings, 38 to 459 units, and the error the rounding leaves,
  at most 0.68 %; the switches binary, sized so that they move the
  3.6 MHz setting's pole by 2 % at ss, 125 C, 1.62 V), in the first-order
  fully differential section of the baseband LPF paper (section 3,
  Fig. 5a) on lab1_ota at transistor level; the twelve settings of a corner
  in one ngspice process (the code pins driven by sources, `alter`), graded
  at tt, ss with hh passives, ff with ll and in the Monte Carlo: every
  binding row met before layout, the least margin the cut-off error's
  (3.79 % at 3.6 MHz at ff against 5 %), DNL under 0.03 LSB over the
  keyed draws, the unit ratio's sigma 0.094 % against Pelgrom's 0.079 %
  (`datasheets/lab3_cap_array.md`, `um build lab3_cap_array` at 17e58b5; limits
  confirmed at lab 3's milestone, `specs/milestones/lab3_cap_array.toml`).
  The student kit (`labs/lab3/`) and the checker, proved on
  `tests/cases/lab3/` (switches too small, a bit mis-weighted, each
  binding row just past its limit on each side). Part 2: the
  capacitor-bypass switches of the paper's Fig. 5b on `cb_en` (per bit and
  side an nfet from the off bit's node to its capacitor's output, gate
  NOR(d<i>, not cb_en)), the array without them as a second reference
  (`lab3_cap_array_nocb.spice`, Fig. 5a); the in-band IIP3 from a two-tone
  transient at the paper's conditions (ngspice's fft on a coherent record,
  rectangular window, the intercept where the products rise 3:1, a power
  sweep beside it), compared with the paper and never graded: 42.5, 42.7
  and 42.7 dBm without the bypass, 57.1, 54.0 and 58.5 dBm with it, 14.6,
  11.3 and 15.8 dB between, at tt, ss and ff, against the paper's 32, 47
  and 15; the floating bench shows why (the off node rests at 15 to 240 mV
  without the bypass and swings below 0 V, at the outputs' common mode
  with it) (`um build lab3_cap_array` at 2db7031; the method,
  its accuracy and cost in `benches/lab3_cap_array/README.md`); the
  array inside the lab 2 filter, `lab3_filter` (its own table, lab 2's
  3 % cut-off limit at 0.3 and 3.6 MHz): met at both, the least margin
  1.18 points at ss at 3.6 MHz (`um build lab3_filter` at a7e6ed7), its
  Monte Carlo row not built; lab 2's ripple and stopband, shown beside,
  miss with the arrays in (1.2 to 2.4 dB, 20.6 dB at twice 0.3 MHz);
- lab 5, `lab5_aft`, at stage `schematic` (part 1: the analog half,
  `lab5_aft_analog`, its ports and their timing in `labs/lab5/README.md`):
  the replica resistor (16 res_high_po units, 146.7 kohm) and its cascoded
  1:1 mirror charging C = (101 + code) MIM units for one clock period
  through S0 to S2 (the baseband LPF paper's section 5, Fig. 8, eq. 9), a
  pfet-input StrongARM comparator with its outputs buffered into an SR
  latch, its reference input on a hold capacitor of the array's units so
  that its kickback moves both inputs alike, in code a student reads
  (`crates/cells/src/lab5_aft`); graded at tt, ss, ff and in the Monte
  Carlo: the comparator's rows met, the offset sigma 1.061 mV against
  2 mV (Pelgrom on the input pair 1.035 mV), the decision at 1 mV of
  overdrive 1.90, 2.74, 1.14 ns against 10 ns, the systematic offset
  0.56, 0.76, 0.63 mV against 1 mV (a row added at lab 5's milestone;
  after a high decision the trip point lies 0.4 mV nearer zero, the ramp
  bench's figure); the code sweep flips 0.6 to 0.8 codes below eq. 10's
  point at every corner (26.71, 20.38, 29.53 against 27.50, 21.18, 30.15;
  the tolerance one code) (`datasheets/lab5_aft.md`, `um build lab5_aft`
  at d05f919; limits fixed at lab 5's milestone,
  `specs/milestones/lab5_aft.toml`). The checker proved on
  `tests/cases/lab5/` (an input device two fingers short, which fails at
  tt and ff and not at ss: a known miss; a tail too small; a comparator
  that never decides; each row just past its limit).
  Part 2, the loop: the 6-bit successive-approximation search in Verilog
  (`labs/lab5/aft_search.v`, three clock periods a bit, 18 in all, most
  significant bit first) with its Icarus testbench (all 64 targets found
  in 18 periods), co-simulated with the analog half at transistor level:
  ngspice's d_cosim runs it in Icarus (the table's `[[cosim]]`, compiled
  by each run; benches/README.md, "Co-simulation"), the nine spread
  settings (-20 % to +20 %) set as the clock period T / (1 + s), and R C
  after tuning (the found code's charge time with the mirror's and the
  replica amplifier's parts) graded against the period: rc_residual at
  most 0.82 % (tt), 0.64 % (ss), 0.82 % (ff) against 5 %, rc_residual_mc
  2.90 % over the 30 draws (each draw one ngspice process), the codes and
  residuals held against those predicted from the code step and the
  comparator's offset (`datasheets/lab5_aft.md`, "The loop, co-simulated",
  `um build lab5_aft` at 9e06d0e). The cases (the search's bit order
  reversed, the comparator's inputs swapped) fail rc_residual
  (`crates/flow/tests/lab5_loop.rs`). The student kit: `labs/lab5/` (the SPICE and
  xschem templates of the analog half, `um xschem lab5_aft`);
- lab 4, `lab4_gain_array`, at stage `schematic`: the gain resistor array,
  -40 to 0 dB in 0.5 dB steps, in code a student reads
  (`crates/cells/src/lab4_gain_array`: Rf lab 2's first biquad's Rb, 26.02
  kohm; each side's Rin one string of 1.41 um res_high_po tapped at Rf x
  10^(k/40), lengths on the 5 nm grid, under 1e-3 dB of rounding; tap and
  group nfet_01v8 switches at the virtual ground, each sized by the
  conductance it carries, 1.2 % of every gain at ss, 125 C, 1.62 V; a
  decoder of kit fets for g6..g0), the input resistor of a fully
  differential inverting stage on lab1_ota at transistor level, and the
  same array with transmission gates at the output (`lab4_gain_array_out`)
  for the linearity comparison; the 81 settings of a corner in one ngspice
  process (`alter`), graded at tt, ss, ff and in the Monte Carlo (four
  settings in its CI form: every op point takes ngspice's gmin stepping):
  every binding row met before layout, the least margin the gain error's
  (0.097 dB at ss against 0.25), the worst step error 0.012 dB, HD3 at the
  virtual ground -96.6 dBc at ss and 19.7 to 30.4 dB below the output
  placement's; not graded, the -40 dB setting's gain is 13.5 dB down at
  0.5 MHz, its string's megohms against its switches' capacitance
  (`datasheets/lab4_gain_array.md`, `um build lab4_gain_array` at bdb85ad;
  limits confirmed at lab 4's milestone,
  `specs/milestones/lab4_gain_array.toml`). The student kit (`labs/lab4/`)
  and the checker, proved on `tests/cases/lab4/` (a unit missing in the
  largest segment, the 0 dB end's switches too small, each binding row
  just past its limit on each side). Known misses: no second method
  agrees with the output placement's HD3, and the two-level intercept
  misses the virtual ground's at ss (`tests/cases/misses.toml`);
- the whole-filter tile at stage `planned`: its table (`filter_tile`)
  holds every row the requirements ask for, with the
  requirements' figures or a hand analysis stated in the table, and the items
  (reference, template, checker, benches, views, faults) still to build;
  every one of them stands in `make unmet` until built.

## Papers

The two papers the labs follow, cited by short title with the section,
equation, figure or table:

- baseband LPF paper: "A baseband LPF for GSM, TD-SCDMA and WCDMA
  multi-mode transmitters" (the filter, its Tow-Thomas biquads, the
  op-amp's eqs. 7 and 8, the capacitor-bypass array, the tuning loop);
- programmable baseband chain paper: "A programmable baseband chain for a
  GSM/DECT fully integrated CMOS RF receiver" (cited by nothing in the
  repository yet).

## Two commands

    make        # every reference block through every gate; prints its datasheet
    make test   # every test (what CI runs: .ci/run)

Both start with the one set-up step, `scripts/setup`, which installs what the
machine lacks (ngspice, Magic, Netgen, KLayout, cargo) and stops with a
`nokit:` line when `$PDK_ROOT` holds no sky130A kit. After `make`,
`build/ota5t/` holds `ota5t.gds`, `ota5t.spice` (schematic), `ota5t.lef`, the
extracted netlist `ota5t.pex.spice`, every tool report in its run folder, and
`datasheet.md`; the delivered copies are `datasheets/ota5t.md` and
`datasheets/ota5t.lef`. The test cells leave the same in `build/nquad/`,
`build/mim_pair/` and `build/hpo_pair/`, delivered as `datasheets/<cell>.md`
and `.lef`. `build/lab1_ota/` holds the same views and reports;
`datasheets/lab1_ota.md` gives every row at tt, ss, ff and the Monte Carlo
before and after extraction, each row's worst corner with its margin, the
hand figure beside it, the cross-checks, the milestone decision per row and
the worst case of the extracted netlist over 45 PVT points (`make` runs
`make pvt`); `datasheets/lab1_ota.lef` is its LEF. `build/lab2_biquads/`
holds the filter's schematic (`lab2_biquads.spice`: lab1_ota's subcircuit
and the filter's) and its pre-layout reports; `datasheets/lab2_biquads.md`
gives every row at tt, ss, ff and the Monte Carlo, the figures each row is
made of (the -3 dB frequency, the corner's RC product, the cut-off against
the nominal one), the hand figures of the synthesis beside them, the
cross-checks, the milestone, the element values and the twelve settings'
rounding errors (`um build lab2_biquads` at 06ec7d1: 45 core-seconds on
one core, 43.2 s user and 1.5 s system as `/usr/bin/time` gave them).

Each datasheet ends with its plots ("Plots"), drawn from the run its tables
come from (the graded netlist's) into `build/<block>/plots/` and delivered
to `datasheets/<block>/`, each PNG with its data beside it as JSON
(`crates/plots`: plotters' bitmap backend, text in DejaVu Sans from Debian's
fonts-dejavu-core, which `scripts/setup` installs): ota5t's and lab1_ota's
loop gain in unity feedback at tt, ss and ff (lab1_ota's with its
common-mode loop), each unity crossing and phase margin marked, from the
curve the loopgain benches write; lab1_ota's input noise spectrum with each
corner's thermal level by the baseband LPF paper's eq. 8 (section 4); for
each Monte Carlo check of a sigma against an estimate, the histogram of the
draws with the normal curve of the estimate's sigma (Pelgrom's; ota5t,
lab1_ota, nquad, mim_pair, hpo_pair, lab2_biquads); lab1_ota's binding rows
at the 45 PVT points against their limits, the worst circled (`make pvt`);
lab2_biquads' response at each corner over the sweep and the passband.
lab3_cap_array's build draws its Monte Carlo histogram and its cut-off error
per setting against the row's limit; none is delivered yet (its build stops
at its Monte Carlo bench at 8122702). `um plots <block>` draws a block's
plots again from `build/<block>/`; `crates/flow/tests/plots.rs` reads each
picture back and holds its data to the report it is drawn from.

Other targets: `make unmet` (the one list of what the requirements ask and is
not there yet, below),
`make mc` (300-run Monte Carlo), `make pvt` (a laid-out reference's
extracted netlist, else its schematic, at its table's `[pvt]` grid: 5
processes x 3 temperatures x 3 supplies; `um pvt lab1_ota` on its R+C
netlist took 9.4 min wall and 36 core-minutes on 4 cores at commit
8e35bbf; `make pvt` delivers the sweep beside the datasheet as
`datasheets/lab1_ota.pvt.json`, which the tests hold the datasheet's PVT
table to, since CI does not run the sweep), `make gmid` (regenerate the gm/ID
tables from the kit), `make release-check` (fails while the unmet list holds
anything: no release is cut then), `make bench` (what one ota5t grade costs
beside the plain way, one ngspice process per bench and corner each loading
the kit's full library: processes, ngspice and checker core-seconds, and
their ratio, with a grade of lab1_ota's schematic beside it; a benchmark to
read, not a test), `make bench-class` (a class of 32 lab 1 submissions
graded as one gradebook: grades per core-minute and the extrapolation to
300 submissions of 5 labs; "Grading a class").

Lab 1's hand-outs: `um xschem lab1_ota` writes the symbol, template and
testbench schematics into `labs/lab1/`; `um lab-table lab1_ota` prints the
lab sheet's table from the spec table; `um fit-va lab1_ota` fits the
behavioural model's parameters (`labs/lab1/lab1_ota_va.toml`) from
`build/lab1_ota/pre.json`; `um va lab1_ota` grades the model with the lab 1
benches beside the reference (`build/lab1_ota/va.json`; `um build lab1_ota`
does it too: no kit device to load).

Grade a netlist by hand:

    target/debug/umcheck --spec specs/ota5t.toml --work build/check mine.spice

    target/debug/umcheck --spec specs/lab1_ota.toml --work build/check mine.spice

It runs the benches the table's rows name (the cross-checks' own benches
run in `make`), prints each row at each corner with figure, limit, margin
and pass/fail, then how many of the cross-checks those benches allow agree
(not graded), and on stderr what the grade cost; it exits 0
(pass), 1 (fail, also for a netlist it refuses, with the reason) or 2 (no
kit, a bad or planned table, benches that do not drive the table's ports:
refused before anything runs). The templates students start from are
`labs/spine/ota5t_template.spice`, `labs/lab1/lab1_ota_template.spice`
(which explains the CMFB sense ports and the start-up bench) and
`labs/lab2/lab2_biquads_template.spice` (the filter's ports, the OTA a
subcircuit the student brings, the instance names the noise rows read;
its xschem twin from `um xschem lab2_biquads`).

The mismatch Monte Carlo draws each device's numbers keyed to its own name
in the admitted (flat) netlist, so that a device added or removed moves
no other device's draws: inert dummies cannot shop a passing sigma
(benches/README.md, "The mismatch Monte Carlo";
`crates/checker/tests/mc_dummies.rs`). The draws are keyed by the table's
`mc_seed` unless the course staff set the grading seed:

    target/debug/umcheck --spec specs/lab1_ota.toml --mc-seed <staff's seed> --work build/check mine.spice

The grade then says that a staff seed was set and never shows it, so a
student's own runs (the table's seed) draw other numbers than the grade.
Where a binding Monte Carlo figure of the table's 30 draws lies within the
spread of a 30-draw sigma (13.1 %) of its limit, on either side, the
checker runs the Monte Carlo again with the table's `mc_runs_full` (300)
draws, grades every Monte Carlo row on those, and the grade says so
(`checker::near_limit`). The flow's characterization of a reference (`um
build`, its datasheet) keeps the table's 30 draws: `make mc` gives the
reference's 300-draw figures.

## Grading a class

    target/debug/umcheck --class submissions --spec specs/lab1_ota.toml --out gradebook.csv

grades every netlist under `submissions/` (the folders below it too; a
file is a netlist by its name's ending, `.spice`, `.sp`, `.cir`, `.net`,
`.spi` or `.ckt`; every other file, and every name starting with `.`, is
left out and listed in the JSON's `left_out`), at most `--jobs` ngspice
processes at once in all (default: the cores this process may use),
each submission in a run folder of its own (`gradebook.runs/runs/`), with
a progress line on stderr (done / total, passes, fails, refusals) and at
the end what this run's grades cost; it exits 0 once every submission has
its grade, passed, failed or refused alike. `gradebook.csv` holds one row
per submission, in the order of their paths:

| column | holds |
|---|---|
| `file` | the path below the class folder |
| `sha256` | of the file's bytes (of the words naming where it points, for a symbolic link out of the class folder, which is never read and is refused) |
| `verdict` | `pass`, `fail`, `refused`, or `error`: the checker could not grade it (its row says why; umcheck exits 2 and the next run tries it again) |
| `<row> [unit]`, `<row> pass` | each binding row: its worst figure over its corners (the least margin; its statistic for a Monte Carlo row), in the row's unit without prefix, empty where a corner gave none; pass or fail |
| `<row> [unit]` | each stretch row: its worst figure |
| `reason` | the refusal, the bound a run stopped at, or the bench errors (an ngspice crash among them) |

`gradebook.json` beside it holds the same, every grade whole (as
`umcheck --json` writes one, its run folder written `<run>`), the table's
hash and the grade's options (the staff's seed only as set or not). A
refusal, an ngspice crash or a run stopped at a count bound is a row like
any other, never a stop of the class. Each grade is stored as it is made
(`gradebook.runs/results/`, written whole and renamed into place) under the
file's path, its sha256, the table's hash (the table, its benches and the
shared bench files) and the options: run again with the same command after
an interruption, umcheck grades only what has no stored result, and writes
the same bytes as an uninterrupted run; a file handed in again, another
table or other options are graded anew. One run at a time grades into a
gradebook (a lock on `gradebook.runs/`; a second is refused, exit 2).
What each grade cost (ngspice processes, core-seconds, wall) is written
beside the gradebook, never in it: `gradebook.runs/costs.tsv`. The stored
results' names hash the staff's seed with the rest: keep `gradebook.runs/`
as private as the seed.

Past one machine the class is cut into N slices by `--shard I/N` (the
class's files I, I+N, I+2N, ... in path order, I from 0), each graded by
an engine that already exists, and `--merge` joins the slices' JSONs into
the one gradebook (it refuses a missing, doubled or foreign slice). With the
repository and the class on a file system every machine sees at the same
path, GNU parallel (one slice per machine at a time; umcheck takes that
machine's cores; `hosts` lists the ssh logins):

    parallel --sshloginfile hosts --workdir . -j1 \
      target/debug/umcheck --class submissions --spec specs/lab1_ota.toml \
      --shard {}/8 --out build/class/shard{}.csv ::: 0 1 2 3 4 5 6 7
    target/debug/umcheck --merge build/class/shard*.json --out gradebook.csv

or a Slurm job array (each task's `--jobs` the cores Slurm gives it):

    sbatch --array=0-7 --cpus-per-task=8 --wrap 'target/debug/umcheck --class submissions \
      --spec specs/lab1_ota.toml --shard $SLURM_ARRAY_TASK_ID/8 --out build/class/shard$SLURM_ARRAY_TASK_ID.csv'
    # when every task has ended:
    target/debug/umcheck --merge build/class/shard*.json --out gradebook.csv

`crates/checker/tests/gradebook.rs` grades the class of
`tests/cases/class/` (two refusals, a pass of each of two designs, a
fault's fail, a run stopped at lab 1's bound of points, a crash of ngspice
by a stand-in that crashes on that one member) against lab 1's table cut
to its tt corner and 6 draws (the whole table grades every lab 1 case in
`lab1_corpus.rs`; with the cut, this file's three tests took 29 s on one
core here, 29 core-s with their ngspice processes):
each row's verdict, reason and columns, each binding figure the least
margin of its row's grades; killed once three grades are stored and run
again, it grades the rest only and writes the one run's bytes; a member
handed in again is graded again, alone; the class as 3 shards under GNU
parallel (`scripts/setup` installs it; one ngspice at a time in each),
merged, is the one run's gradebook byte for byte. CI also writes the
gradebooks of the project's own cases on their whole tables: lab 1's
corpus (`tests/cases/lab1/`, `lab1_corpus.rs`, into
`build/tests/lab1_corpus/gradebook.csv`) and the spine's student cases
(`tests/cases/student_*.spice` against ota5t, `gradebook.rs`, into
`build/tests/gradebook_spine/gradebook.csv`), each row held to its case's
expected grade.

## What a grade costs

Measured on one core (`taskset -c 7`) of this 8-core machine while other
work ran on the rest; the same binaries (this branch's umbench and
umcheck), lab 1's benches before (at 8122702) and after (at 5301700) the
op point was solved once per AC run (benches/lab1_ota/README.md):

| what | command | before | after |
|---|---|---|---|
| a grade of lab1_ota's schematic, the least of 3 | `umbench --jobs 1 --repeat 3 --no-plain --spec specs/lab1_ota.toml build/lab1_ota/lab1_ota.spice` | 4.37 core-s (Monte Carlo 2.11) | 4.04 core-s (Monte Carlo 1.74) |
| a class of 32 lab 1 submissions made from the project's 17 lab 1 cases | `CLASS_SIZE=32 JOBS=1 scripts/bench-class` | 6.2 grades per core-minute (9.62 core-s each) | 8.5 grades per core-minute (7.10 core-s each) |
| 300 submissions x 5 labs of that size, extrapolated | the same | 30.1 minutes on 8 cores kept busy | 22.2 minutes |

The class's gradebook (CSV) is byte for byte the same before and after,
and so is every figure of its JSON. The checker's own share is about
0.09 core-s a grade (umcheck's cost line now counts all of its process's
CPU: 0.24 core-s for an ota5t grade, where it counted 0.11 before).
A grade stays dearer than 3 core-s, and the 1500 grades longer than 10
minutes on 8 cores: each of the Monte Carlo's 30 draws (58 ms on the
schematic) sets its circuit up again at `reset` for its keyed numbers
(30 resets with no analysis took 0.6 to 1.0 core-s) and solves its op
point twice,
by gmin stepping at tt on the schematic and by source stepping on the R+C
netlist; the transients take 0.28 (slew) and 0.13 (start-up) core-s per
corner; and some designs cost five times the reference: the corpus's
folded cascodes take about 20 core-s a grade (29 to 31 before), 15 of
them in the Monte Carlo, where 54 of the 60 op solves fail dynamic gmin,
true gmin and source stepping and are found by ngspice's transient op (`make
bench-class` lists the dearest grades from `costs.tsv`). Left
as they are: skipping ngspice's first plain Newton attempt (`option
noopiter`) cut the Monte Carlo's Newton iterations by 27 % but moved the
offset draws by up to 41 nV and CMRR by 0.05 dB, not the same figures.
`make bench` prints the spine's grade and lab 1's beside it; `make
bench-class` the class's rate at the machine's cores. Several graders on
one machine each take every core by default: give each `--jobs`, or run
one `umcheck --class` per machine (it holds all its grades to `--jobs`
ngspice processes together).

## What the checker admits

A netlist is admitted, or refused with its line and the reason, before
anything runs (`crates/netlist/src/admit.rs`, by the kit's own terms read
from the kit's files in `crates/netlist/src/kit_terms.rs`):

- It is read as ngspice reads it: `+` continuation lines, quoted and braced
  expressions with blanks (xschem's `nrs='0.29 / W'`), `W = 40`, a leading
  byte-order mark, any case, CRLF, tabs, `*`, `$` and `;` comments, nested
  subcircuit definitions; words split at ASCII blanks only (a no-break
  space is part of a name to ngspice). A stock xschem sky130 netlist grades
  (`tests/cases/hostile/xschem_ota5t.spice`, written by xschem from
  `tests/cases/xschem/ota5t.sch`).
- One `.subckt <block>` whose ports are the table's by name, in any order
  (case-insensitive); the benches drive every one of them. It may call the
  author's own subcircuits (with parameters and `m`) and the kit's devices.
  Parameters with defaults on its own `.subckt` line are admitted and graded
  at their defaults (the benches call it without values; a note says so).
- Net and instance names: ASCII, as far as case goes. ngspice 45 folds the
  case of letters beyond ASCII (tried here: `É` and `é`, `Σ`, `σ` and `ς`,
  `Ａ` and `ａ` each name one node to it), so a name holding a letter with
  a case beyond ASCII is refused, naming the character and the line; so is
  a blank or invisible character beyond ASCII (no-break space, zero-width
  space), which ngspice keeps inside the name, and `,` `(` `)`, where
  ngspice cuts a name. ASCII punctuation ngspice keeps (`[ ] < > # . : /`)
  and letters without case are admitted.
- Kit devices: only those the block's table lists (`[admit] kit_devices`:
  lab 1 and lab 2 the nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po of
  its five widths; each test cell its own device; a refusal lists them), so
  no kit diode, no `esd_nfet_01v8` (its model carries no mismatch); only
  the instance parameters the device takes (those on its `.subckt` line and
  those it passes on to its model by name), plus the names the kit's own
  xschem symbols write and ngspice ignores (`MF`); never a parameter inside
  the model (`swx_vth`, `swx_nrds`). W and L in um inside one of the kit's
  size bins (L and W/nf); `nf`, `m` and `mult` whole numbers, a value within
  a relative 1e-9 of one taken as it (`{560e-6/80e-6}` is
  6.999999999999999 in floating point: 7), `mult` (the kit's mismatch
  multiplier) equal to `m`. Every area-like parameter is bounded, the bound
  named in the refusal: a MOSFET's `ad`, `as` at most W x 1 um and `pd`,
  `ps` at most 2 (W + nf x 1 um) (the kit's stock lines write 0.29 um);
  any other `area` at most 1e4 um2, `perim`/`pj` at most 400 um. An
  extracted netlist's diffusions are held to 1e4 um2 and 1e4 um instead
  (Magic gives a whole shared diffusion to one device: 518 um on one of
  lab 1's C-only extraction).
- `.param` is allowed (students size with it), read as ngspice 45 reads it
  (each tried on small decks): ordered by dependency, so a parameter may be
  used before its line; a cycle is refused naming it (`wn -> wp -> ratio
  -> wn`: ngspice will not load it); quotes inside braces and braces inside
  quotes (`W={'wpair'}`, `W='{wpair}'`) are the expression inside. A name
  defined twice in one scope (the file's top level, or one subcircuit's
  `.subckt` line and body) is refused, with both values: ngspice would take
  the last everywhere in the scope, and a second definition is more often a
  slip than a design. No name the kit's library defines (`mc_mm_switch`,
  `sw_vth0_...`: it would reach the kit's models), and every expression is
  evaluated by the checker: the admitted netlist the benches simulate is
  one flat subcircuit with a number for every parameter, so nothing of the
  author's reaches ngspice but kit devices with sizes.
- The author's kit lines, `.lib`/`.include` of a file of the kit's own
  library (as xschem writes them, `$PDK_ROOT/...` too: on these lines
  ngspice expands `$NAME` rather than reading a `$` comment, and so does
  the checker), are dropped with a note and never opened; `${NAME}`, which
  ngspice cannot read, is refused; any other `.lib`/`.include` is refused
  with a message to paste what is needed. No ideal element, control block, option, model, global, function
  or analysis line; nothing outside a subcircuit. An extracted netlist
  (`--extracted`) may also hold parasitic R and C; a negative capacitor (as
  Magic's resistance extraction writes a few) only while it is at most
  1 fF and 1 % of the positive parasitic capacitance of its wire (the
  nodes its resistors join): a larger one could cancel the bench's load
  and is refused.
- Bounds by count (`crates/checker/src/bounds.rs`, each with its reason):
  1 MiB, 20,000 lines of at most 10,000 characters, 1000 kit devices after
  flattening, 4000 nets, 8 levels, nf <= 128, m <= 64 (extracted netlists:
  64 MiB, 200,000 parasitic elements); ngspice itself is bounded by
  iteration and timepoint counts and bytes, never by seconds
  (`crates/sim/src/bounds.rs`). Each table tightens them for its lab in
  `[admit]`, every bound written there as its reference's own count times a
  stated factor: a student's netlist's kit devices and nets (lab 1: 171 and
  120, 3 x the reference's 57 and 40), and a grade's points per analysis
  and Newton iterations per ngspice run (lab 1: 10,128 and 23,752, 4 x the
  most its reference's grades take, schematic and extracted). Points stop
  an analysis as it reaches the bound (`stop after`); ngspice has no option
  that stops at an iteration count, so the run's count (`rusage totiter`,
  the circuit as last loaded) is held when it ends. An extracted netlist
  keeps the general device and net bounds (Magic writes every finger);
  a characterization (`um build`, every bench) keeps the default run
  bounds. Over a bound the grade is a fail that names it, whatever rows the
  run served: lab 1's reference with a six-device ring oscillator beside it
  (`tests/cases/hostile/fail_lab1_ring_oscillator.spice`), which graded as
  a pass before, stops at 10,128 points (tt, ff) and 23,752 iterations (ss)
  in its slew bench and fails; 972 devices are refused before any run.
  `crates/flow/tests/admit_tables.rs` holds each table's terms to what the
  checker applies and its device and net counts to its reference's.
- Messages show nothing of a file but the author's own offending line, with
  control characters escaped; a netlist that is a symbolic link out of its
  folder is refused.

## How the lab 1 benches find the operating point

A fully differential OTA with CMFB has a latched DC solution beside the
intended one, and a student's circuit is not the reference: each lab 1
bench first solves as the circuit stands (a nodeset on the output ports
only); where the outputs' mean lands more than 0.1 V from vcmref (the
table's `op_cm_band`, twice the start-up row's limit) or an output more than
0.3 V, it runs again with a DC helper on the outputs that carries exactly
no current within that band and rules out every state beyond
(`benches/common/dc_cm_helper.sp`; a transient's waveform never sees it).
A state latched all the same gives no figure and names its bench, corner
and Monte Carlo draw; a Monte Carlo with a latched draw gives no sigma. The
start-up row alone judges the plain connection (supply ramp from 0, no
nodeset, no helper). lab1_ota's figures are the same to the last digit as
before the method (benches/README.md, "The operating point"). The corpus
of `tests/cases/lab1/` is graded in CI at every corner and in the 30-run
Monte Carlo, each case to its manifest's grade.

Every row but one looks at the output common mode at rest or under a
small step; the binding row `vocm_slew` looks at it while the differential
output moves: the largest |(v(outp)+v(outn))/2 - vcmref| over the slew
bench's record (the op point at Vod = -0.4 V, the 0.8 V step up and back,
both plateaus), at most 0.1 V (the next stage's tail headroom; the table
gives the hand analysis), checked against a second bench, `dm_step.sp`
(controlled sources, the input common mode held). A CMFB that senses outp
only passes every other row and fails this one; `tests/cases/lab1_cm/`
holds that case, the sense resistors made unequal to just inside the
limit and just past it, and behavioural followers with known common-mode
peaks in both orders, on which a bench planted to take the smaller peak
or a minimum over time fails (`crates/flow/tests/lab1_cm.rs`). Of the
corpus, slewasym, slewasym_fall and dda_cmshift fail it (their common mode
swings 0.15 to 0.60 V during the step) and are graded so.

## The unmet list and the checklist

`make unmet` (printed by CI after the tests) lists, per block:
- every row of a `planned` table, of any kind, as "not built";
- every binding row of a `schematic` block (met before layout is not met)
  and every binding row of a `gated` block that misses at any corner before
  or after extraction, or was never measured, with its best and worst
  figure and corner;
- every item of a table (`[[items]]`: the requirements' cells, views, faults,
  references, templates, checkers and benches that are not rows) that is
  not built, or whose proof has not passed in this build. An item names the
  test that proves it (`proof = "<file>::<test fn>"`); that test removes the
  item's stamp (`build/proofs/<block>.<item>`) when it starts and writes it
  only when every assertion held (`spec::proof::Proof`), so a clean clone
  lists every item until `make test` has proved it;
- a binding row declared out of reach (`out_of_reach`, with at least three
  recorded `attempts`) stays, with its best figure and the record.

It is empty only when every requirement is met; `make release-check` fails while
it holds anything. A table's rows may be taken over a sweep (`sweep =
"fc"`, `[sweeps.fc]` from, to, step: lab 3's 12 cut-off settings, lab 4's 81
gain settings), the figure being the worst setting's; a row of kind
`compared` is printed beside a figure of the baseband LPF paper and never graded (lab 3's
IIP3 with and without the bypass switch).

`specs/requirements.toml` ties the requirements (copied unchanged to
`tests/fixtures/requirements.txt`) to the tables: each requirement quoted by its
line with the rows, items, cross-checks, table values, tests or files that
answer it, or why it does not apply (no memory, no Liberty, no SDC).
`crates/flow/tests/checklist.rs` fails when a word of the requirements is in no
requirement or context, a requirement has no answer, an answer names
nothing, a row's limit or `required` figure or a table value differs from the
requirements' figure, or a planned row or unbuilt item is missing from the list.

## Benches are data

Each block's benches are ngspice decks in `benches/<block>/` (the contract
is `benches/README.md`). Its spec table names, for every row, the bench and
the result key that give the figure (and, for a Monte Carlo row, the
statistic of the draws), and for every cross-check the two figures, or a
figure and an op-point estimate (Pelgrom on the matched pairs the table
names, the thermal noise of the baseband LPF paper, section 4, eq. 8, with the kit's
gamma, slew as I/C), with the
ratio or difference they must agree to. `crates/sim` runs whatever a table
names and knows no block, bench or device by name; a table whose benches do
not drive exactly its ports, or whose stage is `planned`, is refused before
any run.

## Planted faults

A planted fault is a file, never a switch in the product: the generators
draw the design only. Each fault is a DELIBERATE TEST BUG under
`tests/faults/<block>/`, applied to a copy of the block `make` built in
`build/<block>/`, and `tests/faults/manifest.toml` is the fixed list:
for each fault its block, its file, how it is applied, the gate that must
catch it (DRC in KLayout or Magic or both, LVS, the layout check, the LEF
check, every gate, or a row of the table before layout or after
extraction), the verdict it must get (fail, or pass for a case just inside
the gate's limit) and the finding the gate must name.
`crates/flow/tests/fault_manifest.rs` runs every entry on every run (one
test per block) and checks that the folder and the manifest hold the same
files, each starting with its DELIBERATE TEST BUG line.

A fault file is one of:
- a GNU `sed -E` script (`.sed`), applied to a copy of the schematic
  (`apply = "netlist"`, graded as a student's netlist) or of the extracted
  netlist (`apply = "extracted"`);
- a KLayout Python script (`.py`, `apply = "gds"`), run as
  `$PYTHON_EXE <script> <copy>.gds` with `crates/flow/tests/support` on
  `PYTHONPATH` (without `$PYTHON_EXE`: `klayout -b -r <script>` with
  `FAULT_GDS=<copy>.gds` and that folder on `KLAYOUT_PYTHONPATH`;
  `gdsedit.py` there: the nets by their labels, rings, dummies,
  resistor chains, MIM plates); it edits the one flat cell in place, finds
  its target by net labels, layers and geometry relative to them, never by
  a coordinate, and exits non-zero when it cannot find it; the faults
  graded after extraction are extracted from the damaged copy (C-only);
- only where the generator must redraw around the damage (a unit moved or
  widened: the centroid shifts, mim_pair's wider units), a unified diff
  (`.diff`, `apply = "source"`) that the test applies with `git apply` to
  one copy of the source tree (`build/tests/srccopy`, its target folder
  beside it, so that builds stay incremental), builds, runs `um views`
  there and puts back.
- for lab 1's behavioural Verilog-A model, a unified diff (`.patch`,
  `apply = "model"`, under `tests/faults/lab1_ota_va/`) that
  `crates/flow/tests/lab1_va.rs` applies with `patch` to a copy of
  `labs/lab1/lab1_ota.va`; the copy is compiled and graded by the lab 1
  benches, and the gate is the model's comparison with the reference
  (`gate = "model"`, `row` the figure that must disagree): its GBW doubled
  fails gbw, its CM loop's sign flipped fails pm_cmfb, at every corner.

Its first lines say that it is a deliberate test bug, what it breaks and
which gate must catch it. A copy that comes out unchanged fails the entry.
To run one by hand:

    mkdir -p build/f && cp build/ota5t/ota5t.{spice,gds,lef} build/f/
    PYTHONPATH=crates/flow/tests/support $PYTHON_EXE tests/faults/ota5t/no_dummy.py build/f/ota5t.gds
    target/debug/um signoff ota5t build/f --no-pex

| cell | faults (tests/faults/manifest.toml) | caught by |
|---|---|---|
| ota5t | drain-short, width-off; diff-spacing-cut, diff-spacing-one-grid; no-guard-ring, no-dummy, centroid-shift (one A unit one finger pitch off), centroid-one-grid-past and centroid-at-tolerance (the leftmost M1 and M2 units drawn shorter alike: one 5 nm step past the flow's 10 nm tolerance, 14.5 nm, and the last step within it, 9.7 nm, passing every gate; the depth sized from specs/ota5t.toml's `[layout_check] centroid_tol_nm`, which the test passes to the script); pair-short-two-fingers (schematic) | LVS; DRC; the layout check; systematic offset |
| nquad | no-guard-ring, no-dummy, centroid-shift | the layout check |
| mim_pair | unit-wide (one unit 1.1 % wide), missing-unit; plates-one-grid-close (one unit's plates 5 nm under capm.11 from its neighbour's); no-dummy, centroid-shift; unit-wide-in-tolerance (0.9 %: LVS matches, the layout check sees the unequal areas) | LVS; Magic DRC; the layout check |
| hpo_pair | long (A 1.1 % long), odd-width (a unit of a width the kit does not list), missing-unit; no-dummy, centroid-shift; long-in-tolerance (0.9 %: LVS matches, the layout check sees the unequal areas) | LVS; the layout check |
| lab1_ota | out-short (outp to outn on met2) and its one-grid twin; cut-wire (the tail trunk cut) and its one-grid twin; out-short-inside and cut-wire-inside (0.14 um apart, necked to 0.3 um: pass every gate); no-guard-ring and ring-gap-one-grid (the pair's ring); no-dummy, no-dummy-left; mirror-area and mirror-centroid (a met4 pad on outp's trunk 5 % longer, or 0.6 um off, than outn's) with their inside cases (1 %, 0.4 um: pass); diff-spacing-one-grid; cc-halved and cc-past-limit (every Miller unit at 70 % of its drawn capacitance); pair-short-two-fingers and pair-narrow (M1 1.2 % narrow); second-stage-gate-2k (a 2 kohm resistor in M6's gate in the R+C netlist); netlist-cc-halved and netlist-pair-short-two-fingers (the schematic) | LVS; the layout check; DRC; phase margin after extraction; systematic offset after extraction (these two on the C-only extraction, where their twins were measured); phase margin on the R+C netlist; phase margin and systematic offset before layout |

Each fault item of a table (`kind = "fault"`) names its manifest entries
(`faults = ["lab1_ota/out-short", ...]`) beside the test that proves it;
`make unmet` prints both while the item is not proved in this build.

## Lab 1's layout

`lab1_ota` is one cell of 54.5 x 159.4 um (174.1 um tall as first drawn,
169.5 um with the vdd plane; 159.4 um with the sense resistors in eight
units, their table's `layout_note` names the runs), mirror-symmetric about its vertical
axis: outp, d1, z1 and cmsp on the left, their partners on the right.
Bottom to top, each band in a ring of its own: the output sinks M8/M9 (p+);
the bias, tail and CMFB nfets (p+); the input pair M1/M2 as a 2-D common
centroid, D A B B A D over D B A A B D with one-finger dummies (its own p+
ring); the pfets M3/M4, MC3, M6/M7, MC4, MC6 (n+ ring in an nwell); the
nulling resistors RZ1/RZ2 (four series units each) and the sense resistors
RS1/RS2 (eight), each pair in a row that is its own mirror image with A and
B swapped (four units: D A B B A B A A B D), end dummies; the bypass capacitors CS1/CS2 and the
Miller capacitors CC1/CC2, each two units in an AB/BA array, bottom plates
on the outputs (`crates/cells/src/lab1_ota/floorplan.rs`). Every transistor
row has its gates below and its straps above; every terminal ends in a via
on a met2 track, one level per net, and the tracks of one net join on a
vertical met3 trunk (`crates/cells/src/wiring.rs`), the differential nets'
at mirrored places; where a net's level differs from its partner's, its
track is drawn as long as the partner's mirror image. vdd reaches the pfet
rows on a met4 plane over their band and a met4 spine on the axis down to
the pin, so that the second stage's current flows through neither the load
row's track nor the n+ ring; vss has two trunks, mirror images; cmx's trunk
stands on the axis so that cmsp and cmsn couple alike. M6/M7 are 28
fingers of 5 um each side, their gate bars strapped in met1 (the layout
check's gate-contact rule: a finger contacted at one end only may be at
most 15 L wide, R_sheet W/(3L) <= 240 ohm). The ports are met3 pins on the
bottom edge. The schematic has one instance per drawn unit (CC1A, CC1B,
RZ1A..D, the dummies MD, RZD, RSD), so that it simulates what is drawn.

## Extraction

Every laid-out cell is graded on Magic's R+C extraction (`[extraction]
mode = "rc"` in its table), with the C-only extraction characterized beside
it as a column of its datasheet (`beside = ["c"]`, its rows' benches only,
not graded). Magic's settings are the table's too, `[extraction.magic]`:
the tech file's extraction style (`extract style`, `ngspice()`), extresist's
tolerance (10) and ext2spice's capacitance and resistance thresholds (0 fF
and 0 ohm: every capacitance and lumped resistance kept), each written into
the script (`crates/signoff/tcl/magic_pex.tcl`, `signoff::magic::
pex_script`, whose test holds that no other Magic setting is written
there) and read back from the script that ran into `signoff.json`
(`pex_ran`); Magic's log must say it switched to the style (it goes on
with its own when it does not know the name). A table without the
section is refused by the sign-off; the datasheet's sign-off line gives the
settings as read back. `crates/flow/src/lib.rs`
(`the_extraction_script_follows_the_table`) holds the script to each
table and moves it with a copy of lab1_ota's table changed one value at a
time; the gate tests (`flow/tests/common.rs`, `follows_table`) hold what
ran to the table. `crates/signoff/src/rc.rs` makes Magic's netlist fit to
grade:

- each net's capacitance counted once. With `ext2spice extresist on` Magic
  writes a net's ground capacitance from its `.ext` and, again, a ground
  capacitor on every node of its resistor network that sum to the net's
  total coupling capacitance (lab1_ota: 1.465 pF to the substrate as Magic
  wrote it against 406.097 fF counted once, the R+C line of
  `datasheets/lab1_ota.md`, `make` at 6d91673); the couplings of an unnamed net are left out. Each net
  keeps its `.ext` ground capacitance, spread over its nodes in Magic's
  shares, and every coupling of the `.ext` once
  (`crates/flow/tests/rc_extraction.rs` holds each net's total against the
  C-only extraction's within 10 % + 0.2 fF and fails on Magic's netlist as
  written);
- the quick nodes reduced: a node that no device, port or coupling
  capacitor touches, with at most `rc_max_degree` resistors and a time
  constant under `rc_tau_max_s`, is eliminated by the star-mesh transform
  (exact at DC), its capacitance moved to its neighbours by conductance
  (TICER's rule); a dummy's terminals and a poly resistor's substrate
  terminal move onto their net's node, and, where the table says so
  (`rc_tie_bodies`, lab1_ota only, with its reason), each MOSFET's body onto
  its source. The reduced netlist is held to the full one on every binding
  row of lab1_ota at tt (`the_reduction_moves_no_binding_figure_of_lab1_ota`).

A grade of lab1_ota's R+C netlist (umcheck's benches, 2 jobs) costs 352
core-seconds of ngspice against 51 for its C-only netlist, 6.8 times, and
59 % of it is the 30-draw Monte Carlo, whose every draw sets up the 325
extracted devices again (`make bench`'s two lab1_ota runs, their totals
and their cost per bench, at a2072f4).

`benches/README.md` ("On an R+C netlist") says what such a netlist shows a
bench: an op point ngspice reaches only by source stepping, and, on
lab1_ota's first layout, a common-mode loop made positive at DC by the vdd
rail's drop reaching the loads through their bodies on the guard ring.

## Gates

| gate | tool | passes when |
|---|---|---|
| DRC | KLayout, the kit's `sky130A_mr.drc` with feol, beol, offgrid, floating_met on | zero items in the report |
| DRC | Magic 8.3 `drc(full)` | zero boxes in `drc listall why` |
| LVS | Magic extraction + netgen with the kit's `sky130A_setup.tcl`, and the top cell's pin order | "Circuits match uniquely." with no property, pin or net errors; the schematic's `.subckt` lists the table's ports in the table's order, and the extracted layout has the same port names |
| layout check | `crates/signoff` on the GDS | for each matched group (MOSFET gates, MIM units or res_high_po bodies, by net): A and B centroids within 10 nm (the table's `[layout_check] centroid_tol_nm`), equal area, a dummy at both ends of every row (or all around: every row and column; or none asked, for interleaved MIM units); guard rings closed around what they guard; implant and NPC enclosures held; for a differential cell, each net of a pair against its partner layer by layer (areas within 2 % or 0.05 um2, x centroids mirrored about the cell's axis within 0.5 um, the table's `[layout_check.mirror]`), the matched arrays left to their centroid check |
| LEF check | lef21 read-back | macro, size, and one pin per port on its labelled metal |
| figures | ngspice 45 benches at tt, ss, ff (the passive test cells: tt, ll, hh, the kit's corners that move resistors and MIM capacitors) and a 30-run mismatch Monte Carlo | every binding row of the spec table, before and after extraction (Magic's R+C extraction, reduced; see "Extraction"); a block at stage schematic before layout |
| cross-checks | the table's independent benches and estimates | every check at every corner agrees with its figure (ratio or difference from the table) |

The LVS gate compares the top cell's pin order itself because netgen
matches top-level pins by name: a schematic with two ports swapped on its
`.subckt` line still gives "Circuits match uniquely.", yet every instance
of the cell, the benches and the post-layout netlist's wrapper connect by
position (in the table's order). The extracted netlist lists its ports in
the GDS's label order, which means nothing, so only its names are compared.

Each gate has tests that a planted fault or a figure just past its limit
fails it (`crates/flow/tests/`, `crates/signoff/tests/`,
`crates/checker/tests/`). Each verdict over several items is also tested
one item at a time, with every other item at its limit: the grade (each
row at each corner and in the Monte Carlo, both senses, both signs of a
magnitude; `flow/tests/limits.rs`), the cross-checks (each check at each
corner, past its ratio either way or its difference either sign;
`checker/tests/verdict.rs`), the unmet list (`flow/src/unmet.rs`), DRC
(each layer kind the cells draw, one spacing one grid under its rule and
one cut one grid over its size, one width, one enclosure and one area one
grid under theirs, in each deck, and a fault only one deck
sees; `signoff/tests/drc_layers.rs`), LVS (one port label one grid off its
shape, one device's W or L one grid past netgen's 1 %;
`signoff/tests/lvs_items.rs`; on a copy of every laid-out cell's
schematic, one device's W or L scaled by 1 + 1.1 t, t the tolerance read
from the kit's netgen setup, fails LVS alone naming the device and the
property, 1 + 0.9 t passes every gate, and two ports swapped on the
`.subckt` line fail LVS alone naming both; `flow/tests/lvs_damage.rs`, which also holds ota5t's tail nfet at the
last W on a 5 nm grid within that tolerance and one step past it), the LEF
check (its SIZE and each side of a pin rect one grid step off;
`signoff/tests/lef_check.rs`) and the layout check (one ring of three
opened by one grid, one group of three one grid past its centroid
tolerance each way, each mirror term either side;
`signoff/tests/layout_items.rs`, `layout_mirror.rs`; one group's gate
area one grid step larger on either side, its centroid kept,
`layout_check.rs`; on ota5t itself, the pair one grid step past the
flow's own centroid tolerance and its twin at it, the manifest's
centroid-one-grid-past and centroid-at-tolerance), KLayout's
floating-metal rules (an island on each of met1 to met3 flagged m1.x,
m2.x, m3.x alone, its landed twin clean, `signoff/tests/drc_floating.rs`;
a report that lacks any of the deck's floating-metal categories is an
error), netgen's verdict (each failure text alone in a report ending
"Circuits match uniquely.", `signoff/src/netgen.rs`), the negative
capacitance's share on the production bounds (just over 1 % of its wire
under 1 fF refused, just under admitted, `checker/src/bounds.rs`), and
the 45-point PVT worst case (every point at the limits, one point just
past a min, a max and a magnitude limit; `flow/src/pvt.rs`; the committed
datasheet's PVT table line by line against a fresh render of the build's
`pvt.json`, `flow/tests/lab1.rs`), and each committed datasheet (every
table line against a fresh render of the build's runs, numbers within a
relative 1e-3 plus one count of the last printed digit, since Magic's R+C
extraction does not repeat a figure to its last digit from run to run
(`same_row` in `flow/tests/common.rs` says how); on a copy, each line with
one number moved past that fails it alone; `flow/tests/common.rs`
`same_tables`, in `lab1.rs`, `lab2.rs`, `reference.rs`, `test_cells.rs`).
Each datasheet names the command that wrote it (`make`, or `um build
<block>`; its PVT section `make pvt`), and each section (the rows, the
worst corner, the cross-checks, the hand analysis, lab 2's noise, the
sign-off, the PVT table, the behavioural model) names the run its figures
come from: the command, the repository's commit (with "+ uncommitted
changes" where the tree differed from it outside `datasheets/`, which
`make` itself rewrites) and the UTC date, from the `run` record each JSON
the flow writes carries (`build/<block>/pre.json`, `post.json`,
`post_<mode>.json`, `signoff.json`, `pvt.json` and its delivered copy
`datasheets/lab1_ota.pvt.json`, `va.json`; `crates/flow/src/record.rs`),
so `um datasheet <block>` renders the same lines from the same runs. A
fresh build is another run, so the staleness tests hold these `Run:` lines
to their presence, their JSONs and their form, never their values
(`same_runs` in `flow/tests/common.rs`). A JSON without a record (an older
run) renders as "run not recorded", readable, but `make` delivers no
datasheet that way (`flow::deliver`, behind `um build --datasheet` and `um
pvt --datasheet`, refuses it naming the JSONs). A milestone's frozen copy
(`specs/milestones/`) holds the rows' limits, senses, kinds, statistics
and measurement sets, the corners (process, passives, temperature,
supply) and the Monte Carlo's count and seed; `spec::SpecTable::
milestone_drift` names any drift from it (`lab1.rs`, `lab2.rs`).

Every gate fails closed: a tool that cannot start, crashes or exits
non-zero, a report, log section, done marker or JSON that is missing,
cut short, garbled or for another cell, a netlist cut before `.ends`, a
LEF or GDS missing or unreadable, a macro without SIZE or a pin without
RECT, a layout intent that checks nothing, and a `pre.json`, `post.json`,
`signoff.json` or `pvt.json` that does not parse are each an error or a
finding naming the input, never a pass or a step taken as not run; each
has its test beside the gate's code. `um pvt` exits 1 on a bench error.
Every fold (a statistic of the draws, a row's worst, the unmet list's
best and worst, the figure of merit's worst corner, the lab 1 benches'
largest common-mode excursion over time) is tested on unequal inputs in
both orders for min, max and magnitude rows; each fails when min and max
change places.

## Layout of the repository

| folder | holds |
|---|---|
| `crates/kit` | the kit's facts: where it is (`nokit` otherwise), GDS layers, drawing rules, model names, corners, MIM and poly-resistor formulas |
| `crates/spec` | spec tables: rows, checks, estimates, milestone, grading of one figure |
| `crates/gmid` | the gm/ID tables of the kit's fets: their generator (`benches/gmid/sweep.sp`) and reader |
| `crates/filter` | lab 2's synthesis: the Chebyshev prototype, the Tow-Thomas mapping, whole kit units for every cut-off setting, pre-distortion for a one-pole OTA, the DC noise gains |
| `crates/layout` | geometry, devices (`Mos`, `GuardRing`, `MimCap`, `PolyRes`), the placement layer (`place`: patterns ABBA, ABBA over BAAB, N interdigitated, dummies at the ends or around; rows and arrays of any device; a ring around a group; mirrored halves), GDS (gds21) and LEF (lef21) writers |
| `crates/netlist` | SPICE: typed devices out; in, a reader as ngspice reads (`lex`, `expr`), the kit's terms read from its files, and admission of a netlist for grading (flat, numbers) |
| `crates/cells` | cell descriptions: sizing (gm/ID), devices and placement; one description writes SPICE, GDS and LEF (`ota5t`, `lab1_ota`, the test cells `nquad`, `mim_pair`, `hpo_pair`); `lab2_biquads`, `lab3_cap_array` (with its array without the bypass) and `lab3_filter` (lab 2's filter with lab 3's arrays) write their schematics only |
| `crates/sim` | ngspice runs of the benches a table names: one run folder per worker, its own `.spiceinit`, benches filled in, figures, draws and estimates |
| `crates/signoff` | KLayout and Magic DRC, Magic extraction, netgen LVS, the layout check, the LEF check; Tcl beside it |
| `crates/checker` | `umcheck`: grades a netlist against a spec table |
| `crates/plots` | the datasheets' pictures: a figure as data (curves, histograms, limit lines, marks) drawn to PNG by plotters |
| `crates/flow` | `um`: the reference flow, datasheet, PVT sweep, unmet list and the requirements' checklist |
| `benches/` | ngspice decks, one folder per block (`ota5t`, `lab1_ota`, `lab2_biquads`, `lab3_cap_array`, `lab3_filter`, `lab4_gain_array`, `lab5_aft`, `nquad`, `mim_pair`, `hpo_pair`), and `gmid/` (the sweep bench and its tables) |
| `specs/` | one spec table per block: limit, sense, unit, binding, stretch or compared, the requirements' figure, a reason if revised or added, the bench and key of each row (and its sweep), the cross-checks, the items not rows with the test that proves each; `specs/requirements.toml` the checklist from the requirements to the tables; `specs/milestones/` the frozen copies |
| `datasheets/` | one datasheet per block, written by `make` |
| `tests/cases/` | inputs the project writes: student netlists with their expected grade; `hostile/`, 76 unusual, broken and crafted netlists with their outcomes in `manifest.toml` (grade, fail, refuse before any run); `lab1/`, fully differential OTAs designed apart from lab1_ota (other topologies, each with its two planted faults; one that latches on a plain supply ramp; two whose differential slew differs between its edges by design, one slower rising, one slower falling; one whose output common mode moves 0.4 V under a large differential signal), their expected grades in `manifest.toml`; `lab3/` and `lab3_filter/`, lab 3's cases as patches on copies of its references (the IIP3 cases held to bounds on their compared rows, the filter's cut-off rows just past their limit each side); `lab5_loop/`, lab 5's loop cases: a behavioural stand-in of the analog half whose every figure is known by hand (and its offset variants), and the patches of the search (bit order reversed, a search that never finishes) and of the reference's netlist (the comparator's inputs swapped); `misses.toml`, the known misses (test cases whose outcome differs from their expectation today, with reason and date; printed by CI); `xschem/`, the project's own xschem schematic of ota5t that the stock netlists are written from; no large extracted netlist: `crates/flow/tests/extracted_large.rs` makes one at test time (`crates/sim/src/rc_ladder.rs`: 6,000 R, 700 C, a few small negative C) from ota5t's C-only extraction and grades it against that |
| `tests/faults/` | the planted faults, each a DELIBERATE TEST BUG file (sed script, KLayout script or source diff) applied to a copy of a built block, and `manifest.toml`, their fixed list with the gate and verdict of each (see "Planted faults") |
| `tests/fixtures/` | files taken from elsewhere: `requirements.txt`, the requirements as given |
| `labs/` | student templates |

## Tools and packages

ngspice 45 with the kit's combined model library
(`libs.tech/combined/sky130.lib.spice`; each run loads a copy cut down at run
time to the sections and devices the deck uses and the size bins its
instances select, the fets, MIM capacitors and poly resistors with
everything they reach (for ota5t's four corner sections, 3,894 lines in
the six files under `build/ota5t/sim/pre/models/` after `um build ota5t`
at 06ec7d1), written under `build/` and
shown by `crates/sim/tests/cut_library.rs` to give the full library's numbers), Magic 8.3, Netgen 1.5, KLayout 0.30
with the kit's `sky130A_mr.drc` (feol, beol, offgrid and floating_met on).
Icarus Verilog 13, built with its engine as a library (libvvp), runs lab
5's search inside ngspice 45 (d_cosim's `ivlng.so`, installed beside
ngspice's code models); `scripts/setup` installs Icarus where it is
missing and stops where ngspice's bridge is.
Rust crates gds21 and lef21, as the requirements name them, are served by
crates.io; no substitution was needed. The gm/ID tables are read with the
`csv` crate.
