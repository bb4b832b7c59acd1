* ota5t bench offset: systematic input offset in unity feedback,
* v(out) - v(inp) with inp at vcm. Filled in by crates/sim.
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
let vos = v(out) - v(inp)
echo "@@ offset_sys_v=$&vos"
.endc
.end
