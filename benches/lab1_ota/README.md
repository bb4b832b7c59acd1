# lab1_ota benches (ngspice 45 decks)

One file per bench, one ngspice process per bench and corner, on the
contract of benches/README.md. specs/lab1_ota.toml names, for every row and
every cross-check, the bench and the key that give the figure. Every bench
drives the ten ports `vdd vss ibias inp inn outp outn cmsp cmsn vcmref`:
20 uA from vdd into `ibias`, `vcmref` at `{{VOCM}}`, inputs around `{{VCM}}`,
`{{CLOAD}}` on each output, and the CMFB sense ports `cmsp`/`cmsn` tied to
the outputs (through a probe or a step source where the CM loop is
measured). The op point is the intended one by the method of
benches/README.md ("The operating point"): a nodeset on the output ports,
and where the outputs' mean still lands more than `op_cm_band` (0.1 V) or an
output more than 0.3 V from vcmref a second run
with the DC helper (`{{HELPER}}` lines, benches/common/dc_cm_helper.sp); a
state latched all the same gives no figure. The start-up bench has neither
nodeset nor helper. Each file's header gives its circuit, its model and why
it is independent of the figure it checks.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| op.sp | unity feedback, crossed | `idd_a`, `offset_sys_v` = v(outp)-v(outn), `vocm_err_v`, device op points; `@@!` when latched | rows idd, offset_sys, vocm_err; the estimates (Pelgrom, baseband LPF paper eq. 8, I/C, the supply current from the devices) |
| ac_ol.sp | differential loop closed at DC only (L/C), input CM held | `dc_gain_db`, `gbw_hz` (\|A\| = 1), `gbw_product_hz` (\|A\| f on the asymptote), `pm_ol_deg` | rows dc_gain, gbw |
| loopgain.sp | unity feedback, Tian probes in both outputs, anti-phase | `pm_deg`, `loop_ugf_hz`, `loop_dc_db`; `@@!` below 1 or positive | row pm |
| loopgain_cm.sp | the same probes in phase | `pm_cmfb_deg`, `cm_ugf_hz`, `cm_loop_dc_db` | row pm_cmfb |
| startup.sp | plain connection, vdd and bias ramped from 0, `uic`, no nodeset, no helper | `startup_vocm_err_v`, `startup_vod_v`; `@@!` if latched | row startup |
| noise.sp | `.noise` at 10 k, 100 k, 1 MHz, input-referred | `noise_in_v_rthz`, `noise_flicker_in_v_rthz` (3-point fit), `noise_thermal_in_v_rthz` | row noise; check against the baseband LPF paper, section 4, eq. 8 |
| slew.sp | large differential step, unity follower | `slew_rise_vps`, `slew_fall_vps`, `slew_vps` (the slower), each edge from its own settled plateaus; `slew_cm_high_v`, `slew_cm_low_v`, `slew_cm_dev_v` (the output common mode's largest deviation from vcmref over the record, signed); `@@!` for an edge that does not settle or a follower that does not follow | rows slew, vocm_slew; edges against each other and I/C |
| mc.sp | `_mm` section, `setseed`, `reset` per draw, unity feedback | `draw.offset_v.<k>`, `draw.cmrr_db.<k>`, `draw.psrr_db.<k>`; `@@! draw <k>: op point latched` | rows offset_sigma (sigma), cmrr and psrr (min over the draws); no statistic unless every draw gave a value |
| settle.sp | small step, unity follower by controlled sources | `gbw_settle_hz` (error area: 1/wu), `gbw_settle_cross_hz`, `pm_settle_cross_deg` (error spectrum) | checks of gbw, the product and pm |
| cm_step.sp | in-phase step in series with the sense ports | `pm_cmfb_step_deg` (overshoot), `cm_ugf_step_cross_hz`, `pm_cmfb_step_cross_deg` | checks of pm_cmfb and the CM crossing |
| dm_step.sp | the same large differential step by controlled sources (input common mode held), the output common mode formed by ideal sources | `dm_step_cm_high_v`, `dm_step_cm_low_v`, `dm_step_cm_dev_v` | check of vocm_slew |
| dc_sweep.sp | open loop, offset found first, 0.1 uV steps | `dc_gain_sweep_db` | check of dc_gain |
| idd_tran.sp | unity follower, small sine, whole periods | `idd_tran_a` | check of idd |

The op point is solved once for each AC run, and no more: ngspice solves
it before every AC analysis whatever came before, so ac_ol, loopgain and
loopgain_cm take their latch check from the first AC run's own op point
(`.option keepopinfo` keeps it as a plot, read with `setplot previous`)
instead of a separate `op` first, and mc.sp takes each draw's offset and
latch check from its CMRR run's op point: two solves per draw instead of
three, two per loop-gain bench instead of three, one for ac_ol instead of
two (each AC run's solve starts from the same state as the `op` it
replaces). Compared field by field with the benches before (every figure,
draw, error and op point): every lab 1 case's grade and lab1_ota's
schematic (`um build lab1_ota`'s pre-layout run) the same to the last
digit, and so its C-only extraction's grade with its 300 draws; on its R+C
extraction, which runs on KLU (a large DUT: `sim::bench::for_large_dut`),
every offset and PSRR draw and every figure at the corners the same, and
20 of the 30 CMRR draws moved by up to 0.55 dB, 0.41 %, at their largest
(134 dB), the CMRR row's statistic (their least, 80.40 dB) by 0.0001 dB:
a common-mode rejection of 10^-6.7 is the difference of two nearly equal
outputs, and the sparse complex solve's rounding moves with the order in
which KLU first met the matrix (no `op` before the CMRR run now). The
datasheet's test holds each printed figure of the R+C column to 1e-3
relative (`same_row`, crates/flow/tests/common.rs), as it does for Magic's
own run-to-run variation of that netlist. What it saves: README, "What a
grade costs".

Placeholders: those of benches/README.md (`COMMON`, `HELPER` among them)
and the table's `[params]` (`VOCM`). `{{FULL}}` = 1 selects finer steps (100 AC points per decade,
shorter transient steps); CI runs the short forms.

After layout the same decks run the extracted netlist (`um build lab1_ota`:
Magic, coupling capacitance, one device per drawn finger) at tt, ss and ff
and in the Monte Carlo, and `make pvt` runs it at 45 points. The estimates
name the schematic's instances (Magic names its devices anew), so the
post-layout figures are checked against the schematic's estimates. On the
extracted netlist the dc_sweep bench can need ngspice's dynamic gmin
stepping at every point (seen at ff): about 3 minutes on one core, the
slowest bench of the post-layout run.
