# lab2_biquads benches (ngspice 45 decks)

One file per bench, one ngspice process per bench and corner, on the
contract of benches/README.md. specs/lab2_biquads.toml names, for every row
and every cross-check, the bench and the key that give the figure. Every
bench drives the eight ports `vdd vss ibias inp inn outp outn vcmref`:
20 uA from vdd into `ibias` (the filter mirrors it to its four OTAs),
`vcmref` at `{{VOCM}}`, the inputs around `{{VCM}}`, `{{CLOAD}}` on each
output. The op point is the intended one by the method of lab 1
(benches/README.md, "The operating point": a nodeset on the output ports,
the DC helper on the outputs in a second run where needed); the reference
reaches it as it stands at every corner and in every draw.

The corners carry the passives' corners: ss is ss fets with the kit's hh
resistors and MIM capacitors, ff is ff fets with ll ones (sections composed
from the kit's, `kit::corner::composite_section`). Their RC product moves
the cut-off by +37 % and -28 %: the rows take the cut-off, the ripple band
and the stopband frequency at the corner's own RC product, `{{RC_SCALE}}`
(the kit's RC of the table's unit at the corner over tt, 27 C), the spread
lab 5 tunes out; `fc_raw_err` and `atten_raw_db` (printed beside the rows,
not graded) are the same at the nominal RC product.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| ac.sp | ac +0.5 / -0.5 on the inputs, 100 Hz to 100 MHz (`{{AC_PPD}}` per decade) | `dc_gain_err_db` (100 Hz), `ripple_db` (max - min to fc over RC_SCALE), `f3db_hz` (`{{F3DB_LEVEL_DB}}` under the 100 Hz gain, the last crossing), `fc_err` (against 1.2131 fc over RC_SCALE), `fc_raw_err`, `atten_db` (at 2 fc over RC_SCALE), `atten_raw_db`, `rc_scale` | rows dc_gain_err, ripple, fc_err, stopband |
| tran.sp | a 20 mV DC step and twelve 10 mV tones (1.4 to 7.2 MHz on a 0.1 MHz grid, over RC_SCALE), each tone's amplitude by correlation over 10 us (times RC_SCALE), no AC analysis | `dc_gain_tran_db` (mean output less the no-input offset), `ripple_tran_db`, `f3db_tran_hz` (between the tones around 4.4 MHz), `atten_tran_db` | the checks of the four ac figures |
| op.sp | inputs at `{{VCM}}` | `idd_a`, `offset_out_v`, `vocm_err_v`, the op points of every MOSFET of the flat netlist | row idd; the estimates (supply current from the devices; each OTA's Pelgrom offset) |
| mc.sp | the `_mm` section at tt, `setseed`, `reset` per draw: op, then an AC sweep (`{{MC_AC_PPD}}` per decade) | `draw.offset_out_v.<k>`, `draw.dc_gain_err_db.<k>`, `draw.ripple_db.<k>`, `draw.fc_err.<k>` | rows dc_gain_err_mc (absmax), ripple_mc (max), fc_err_mc (absmax), offset_out_sigma (sigma); the offset check |

The tran bench's 4 ns step moves its figures by under 0.1 % against 2 ns
(8 ns: 0.4 % on the cut-off, 0.24 dB at 2 fc); it agrees with the ac bench
to 0.03 dB (DC gain, ripple), 0.2 % (cut-off) and 0.12 dB (2 fc) at the
three corners. Part 2 (noise.sp, the baseband LPF paper's eqs. 2 and 3 of section 2, the noise share) is not
written: those rows are `pending` in the table.

`um build lab2_biquads` (the short forms: 100 AC points per decade, 30
draws) took 30 core-seconds at 0be679b (18 s wall on 2 cores).
