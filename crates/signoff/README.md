# signoff

Sign-off gates for sky130A, one module per tool idea, with the Tcl templates
beside the crate in `tcl/` (filled in from Rust, paths brace-quoted).
Each switch says beside it in the code why it is set, and what was measured
to set it.

| gate | function | pass |
|---|---|---|
| KLayout, the kit's `sky130A_mr.drc`, feol/beol/offgrid/floating_met on | `drc_klayout(kit, gds, top, workdir) -> DrcReport` | `total == 0` |
| Magic `drc(full)`, `drc catchup`, boxes of `drc listall why` | `drc_magic(kit, gds, top, workdir) -> DrcReport` | `total == 0` |
| Magic `extract all; ext2spice lvs` | `extract_lvs(kit, gds, top, workdir) -> PathBuf` | a netlist |
| netgen with the kit's `sky130A_setup.tcl`, report + JSON | `lvs(kit, layout, schematic, top, workdir) -> LvsReport` | `matched` |
| the same, and the top cell's pin order | `lvs_cell(kit, layout, schematic, top, ports, workdir) -> LvsReport` | `matched` |
| Magic parasitics (`PexMode::C`: capacitances; `PexMode::RC`: also extresist), wrapped, with Magic's settings (`magic::PexSettings`: style, extresist tolerance, cthresh, rthresh; the flow gives its table's `[extraction.magic]`, read back by `magic::pex_ran`) | `extract_pex_with(kit, gds, top, ports, mode, reduction, settings, workdir) -> PathBuf` (`extract_pex`: no reduction, `PexSettings::default()`) | a netlist |
| the project's layout check (matched MOSFET, MIM and resistor groups, dummies, rings, implant, NPC, gate contacts) | `layout_check(gds, intent) -> LayoutCheckReport` | `pass` |
| LEF against GDS | `lef_check(lef, gds, ports) -> LefCheckReport` | `pass` |

Each tool runs in a fresh run folder `<workdir>/<tool>-<top>` (removed and made
anew, so one call per tool and cell at a time in a work dir), with stdin
closed and its log kept there; no time limit (limits are by count, never by
seconds). At most two KLayout/Magic/netgen processes run at once on the
machine: every caller takes one of two file locks in `$TMPDIR/signoff-tool-slots`
(`SIGNOFF_TOOL_SLOTS` changes the number). KLayout runs with `thr=2`
(`SIGNOFF_KLAYOUT_THREADS`).

Strictness: a missing, truncated or unreadable report is an error, never a
pass. KLayout must write a new `.lyrdb` for the right top cell and log its
FEOL, BEOL and OFFGRID sections. Magic must finish its script (an END marker)
and exit 0; an unknown cell is an error (Magic would otherwise make it empty).
netgen passes only on a final `Circuits match uniquely.` with none of the
failure texts in `netgen::FAILURE_TEXTS`, no black box other than
`sky130_fd_pr__*`, and empty `badnets`, `badelements` and `properties` in the JSON.
netgen pairs top-level pins by name, so a schematic with two ports swapped
on its `.subckt` line still matches; `lvs_cell` also requires the
schematic's `.subckt` to list the cell's ports (the table's) in their order
and the extracted layout's to hold the same names (Magic lists them in
label order, which means nothing), and fails naming the ports out of place
(`pin_order`). An unreadable `.subckt` line or an empty port list fails.

`extract_pex` renames the extracted subckt to `<top>_pex` and appends
`.subckt <top> <ports in the given order>` instantiating it by net name, so a
bench instantiates the post-layout cell exactly as the schematic. A listed
port that the extraction lacks, or an extracted port that the list lacks
(e.g. a dangling VSUBS), is an error.

`layout_check` flattens the top cell (SREF/AREF with Manhattan transforms;
boundaries decomposed into rectangles; paths of type 0/2), joins
poly/li1/met1-4 through licon/mcon/via/via2/via3 and names nets from labels
on 67-71 /5 and /16, with two exceptions for devices: poly under the poly.res
marker (66/13) is a resistor body, not a wire, and a via3 over capm lands on
the MIM top plate, not on the met3 bottom plate under it. The matched devices
are of three kinds: MOSFET gates (poly AND diff, on the poly's net), MIM units
(capm AND met3, on the net of the met4 over their via3s) and res_high_po
bodies (poly.res AND poly, on the named ends their resistor reaches: bodies
chain through the unnamed nodes between series units, never through a named
net, so every unit of a resistor with ends a1/a2 is on a1 and a2). For each
matched group of the intent it checks: A and B centroids within
`centroid_tol_nm` (Euclidean), equal A and B area (gate, capm, poly.res), and
the dummies: `ends`, the nearest device of the kind past each end of every
row of A/B devices is a dummy (rows run along the axis that lines the A/B
devices up in fewer, longer rows; on a tie, the one of larger spread),
`around`, the same for every row and every column (an array ringed by dummy
units; corners are not asked for), or `none`, no dummies asked for (e.g. MIM
units interleaved AB/BA; the dummies are still counted). Each guard ring
(tap AND psdm / nsdm) leaves no device on its guarded nets reachable from
outside; every diff/tap is inside one implant and enclosed by nsdm/psdm by
0.125 um; every licon on poly is under NPC with 0.10 um enclosure; and
every MOSFET gate finger whose poly, as a gate contacted at one end,
R_sheet*W/(3L) with 48 ohm/sq, would put more than 240 ohm in front of it
(one-end contact allowed up to 15 L: 7.5 um at L = 0.5 um) has a licon on
the poly joining it on both sides of the diffusion (without crossing a
diffusion). lab1_ota's 10 um x 0.5 um second-stage fingers, contacted at one
end (320 ohm), measured 0.6 to 0.8 kohm in Magic's R+C extraction and about 5
degrees of phase margin at ff; the finding names the gate's centre, width,
length and net (`rules.gate_fingers_checked`,
`rules.gate_contact_violations`). Facts and findings start with the
group's name (`pair.centroid_offset_nm`; a `mos` group counts `a_gates`,
`b_gates`, `dummy_gates`, the others `a_devices`, `b_devices`, `dummies`).

`LayoutIntent` is serde, so a JSON file works:

```json
{"top": "rc_match",
 "pairs": [
  {"name": "cap", "kind": "mim", "a_net": "a", "b_net": "b", "dummy_net": "vss",
   "centroid_tol_nm": 10, "dummies": "around"},
  {"name": "res", "kind": "res", "a_net": "a1", "b_net": "b1", "dummy_net": "vss",
   "centroid_tol_nm": 10}],
 "rings": [{"kind": "PTap", "guards_nets": ["a1", "b1", "vss"]}]}
```
`name` defaults to `pair`, `kind` to `mos`, `dummies` to `ends`.

The optional `mirror` says the two halves of a differential cell are mirror
images about a vertical axis:

```json
{"top": "ota",
 "pairs": [
  {"name": "cap", "kind": "mim", "a_net": "a", "b_net": "b", "dummy_net": "vss",
   "centroid_tol_nm": 10, "dummies": "none"}],
 "mirror": {"pairs": [["outp", "outn"], ["inp", "inn"]],
  "area_tol": 0.02, "area_tol_um2": 0.05, "centroid_tol_nm": 50,
  "exempt_groups": true}}
```
For each pair (A, B) and each conducting layer (poly less poly.res, li1,
met1-4), A's shapes and B's shapes (the nets of those names) have equal
area, within the larger of `area_tol` (of the larger area) and
`area_tol_um2`, and A's x-centroid mirrored about the axis lies within
`centroid_tol_nm` of B's (y is not compared: a common-centroid array puts
A's and B's tracks at different heights). A net on a layer on one side only
fails, and so does a pair net that no label names. The devices on A and on
B (gates, MIM units, resistor bodies) have equal area per kind, within the
same tolerance. The axis is at `axis_x2_nm` / 2 (nm) if given, else at the
centre of the prBoundary (235/4), else of the bounding box of all shapes.
A common-centroid array (D A B B A D, ABBA over BAAB) is matched by its
interleaving and can never be a mirror image net by net, so with
`exempt_groups` (default false) the region of every matched group of the
intent is left out of the comparison: the bounding box of its A, B and
dummy devices (as the group check classifies them) grown by
`exempt_margin_nm` (default 3000), which takes in the array's own
terminals. Shapes on every conducting layer and devices inside a region
are not compared; a shape across its edge counts with its part outside
(areas and centroids of the clipped rectangles); a layer or device kind
left with nothing on either side is not listed. What lies outside still
fails as before; the group check judges the array by its centroid.
Facts: `mirror.axis_x_um`, `mirror.axis_from`, with `exempt_groups` each
region as `mirror.exempt.<group>` (`(x0, y0)-(x1, y1) um`), and per pair
and layer (or `gates`, `mim_units`, `res_bodies`)
`mirror.outp/outn.met2.area_um2` (A's then B's) and
`mirror.outp/outn.met2.centroid_offset_nm`.

An older intent with one `"pair"` and `a_gate_net`/`b_gate_net`/
`dummy_gate_net`/`guards_gate_nets` (and no `mirror`) still reads; an unknown key is an error (a misspelled one
would otherwise fall back to a default), and so are two groups of one name
or a group whose A, B and dummy nets are not three different nets, a mirror
pair of one net twice (or empty), a net in two mirror pairs, an empty list
of mirror pairs, a negative mirror tolerance or `exempt_margin_nm`, or
`exempt_groups` in an intent without matched groups.

`lef_check` reads the LEF back with lef21 (reading past lef21 0.2's own
`MACRO name ;` quirk), and checks the macro name is the GDS top cell, SIZE is
the prBoundary (235/4) or bounding box, the pins are exactly the ports, and
each pin RECT lies on same-metal GDS shapes that carry the pin's label
(GDS = LEF + ORIGIN + outline lower-left).

## Command line

```
cargo run -p signoff --bin signoff -- [--workdir build/signoff] [--json] <cmd>
  drc-klayout GDS TOP | drc-magic GDS TOP | drc GDS TOP
  extract GDS TOP | lvs LAYOUT.spice SCHEMATIC.spice TOP --ports a,b,c | gds-lvs GDS SCHEMATIC.spice TOP --ports a,b,c
  pex GDS TOP --ports a,b,c [--rc] [--style S] [--extresist-tolerance X] [--cthresh FF] [--rthresh OHM]
  check GDS INTENT.json | lef LEF GDS --ports a,b,c
```
Exit status 0 pass, 1 fail, 2 error (a `nokit:` message when there is no kit).

## Tests

`cargo test -p signoff`: unit tests of every parser; `tests/layout_check.rs`,
`tests/layout_mirror.rs`, `tests/gate_contacts.rs` and `tests/lef_check.rs` on GDS/LEF written in the test; `tests/tools.rs` runs
the tools on the kit's `sky130_fd_sc_hd__inv_1` (read in place, never copied)
and on small GDS written in the test, and fails with `nokit:` without a kit.
Outputs go to `build/test/signoff/`.
