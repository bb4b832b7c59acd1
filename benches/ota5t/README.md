# ota5t benches (ngspice 45 control scripts)

One file per bench, one ngspice process per bench and corner, on the
contract of benches/README.md. specs/ota5t.toml names, for every row and
check, the bench and the key that give the figure; `crates/sim` reads these
files at run time, fills the `{{...}}` placeholders and runs each in its own
folder `<root>/<corner>/<bench>/` beside `.spiceinit` (`kit::SPICEINIT`); the
DUT netlist is stored once per run, `<root>/dut.spice`, and `{{DUT}}`
includes it by its absolute path.

| file | circuit | prints |
|---|---|---|
| op.sp | unity feedback, inp = vcm | `idd_a` (from vdd, bias branch included), `op.<dev>.<gm,gds,id,vth,vds,vgs,vdsat>` |
| offset.sp | unity feedback, inp = vcm | `offset_sys_v` = v(out) - v(inp) |
| ac_ol.sp | loop closed at DC by 1 GH, opened for AC by 1 F | `dc_gain_db` (1 Hz), `gbw_hz` (\|A\| = 1), `pm_ol_deg` (180 + the open-loop phase there) |
| loopgain.sp | unity feedback, Tian double injection between out (+CL) and inn | `loop_dc`, `loop_ugf_hz`, `pm_deg` (unwrapped against the low-frequency phase; `@@!` when the loop gain is below 1 or the feedback positive) |
| step_small.sp | 10 mV step, unity feedback | `gbw_step_hz` = 1/(2 pi tau), tau = (t80 - t20)/ln 4 |
| step_large.sp | vcm-0.15 V to vcm+0.25 V and back | `slew_rise_vps`, `slew_fall_vps` (20..60 % of each edge) |
| dc_sweep.sp | open loop, inn = vcm, inp swept vcm +- 50 mV | `dc_gain_sweep_db` (slope where out = vcm) |
| idd_tran.sp | unity feedback, 10 mV 1 MHz sine | `idd_tran_a` (average over 3 whole periods) |
| mc.sp | unity feedback, `_mm` section, `setseed`, `reset` loop | `draw.offset_v.<k>` offset of run k (the table grades its sigma) |

Placeholders: those of benches/README.md, and the table's `[params]`:
`AC_PPD`, `TSTEP`, `STEP_SMALL`, `TSTOP_SMALL`, `TFINAL_SMALL`, `STEP_LO`,
`STEP_HI`, `SWEEP_LO`, `SWEEP_HI`, `SWEEP_STEP`. Short forms (CI, the
default): 20 AC points per decade, 0.1 ns transient steps, 0.2 mV sweep
steps; full forms: 100, 0.02 ns, 0.02 mV.
