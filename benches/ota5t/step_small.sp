* ota5t bench step_small: a small input step in unity feedback; the settling
* time constant from the 20 %..80 % crossings (first-order: t80 - t20 =
* tau ln 4) gives GBW = 1 / (2 pi tau). The step is small enough that the
* pair stays linear (no slewing).
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vcm={{VCM}} dv={{STEP_SMALL}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 dc {vcm} pulse({vcm} {vcm+dv} 20n 0.1n 0.1n 10 20)
Vfb out inn 0
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
tran {{TSTEP}} {{TSTOP_SMALL}} 0 {{TSTEP}}
meas tran v0 find v(out) at=19n
meas tran v1 find v(out) at={{TFINAL_SMALL}}
let v20 = v0 + 0.2*(v1-v0)
let v80 = v0 + 0.8*(v1-v0)
meas tran t20 when v(out)=$&v20 rise=1
meas tran t80 when v(out)=$&v80 rise=1
let tau = (t80 - t20)/ln(4)
let gbws = 1/(2*pi*tau)
let dvo = v1 - v0
echo "@@ step_dv_out=$&dvo"
echo "@@ step_tau_s=$&tau"
echo "@@ gbw_step_hz=$&gbws"
.endc
.end
