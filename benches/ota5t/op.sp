* ota5t bench op: supply current including bias, op point of each device.
* Unity feedback (out tied to inn), inp at vcm. Filled in by crates/sim.
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 {{VCM}}
Vfb out inn 0
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
op
let idd = -i(vdd)
echo "@@ idd_a=$&idd"
let vout = v(out)
echo "@@ vout_v=$&vout"
{{OPS}}
.endc
.end
