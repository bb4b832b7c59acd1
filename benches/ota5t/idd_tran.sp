* ota5t bench idd_tran: supply current averaged over whole periods of a
* transient with a small sine at the input, unity feedback.
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vcm={{VCM}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 dc {vcm} sin({vcm} 10m 1meg)
Vfb out inn 0
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
tran 1n 5u 0 1n
meas tran iavg avg i(vdd) from=2u to=5u
let idt = -iavg
echo "@@ idd_tran_a=$&idt"
.endc
.end
