* ota5t bench step_large: a large step up and down in unity feedback; the
* slew rates are the mean output slopes from 20 % to 60 % of each edge
* (the slewing part; the linear tail comes later).
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vlo={{STEP_LO}} vhi={{STEP_HI}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 dc {vlo} pulse({vlo} {vhi} 20n 0.1n 0.1n 480n 1000n)
Vfb out inn 0
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
tran {{TSTEP}} 1000n 0 {{TSTEP}}
meas tran vl find v(out) at=19n
meas tran vh find v(out) at=499n
meas tran vl2 find v(out) at=999n
let a20 = vl + 0.2*(vh-vl)
let a60 = vl + 0.6*(vh-vl)
let b20 = vh - 0.2*(vh-vl2)
let b60 = vh - 0.6*(vh-vl2)
meas tran tr20 when v(out)=$&a20 rise=1
meas tran tr60 when v(out)=$&a60 rise=1
meas tran tf20 when v(out)=$&b20 fall=1
meas tran tf60 when v(out)=$&b60 fall=1
let srr = 0.4*(vh-vl)/(tr60-tr20)
let srf = 0.4*(vh-vl2)/(tf60-tf20)
echo "@@ slew_rise_vps=$&srr"
echo "@@ slew_fall_vps=$&srf"
.endc
.end
