* ota5t bench dc_sweep: open-loop DC transfer, inn held at vcm, inp swept
* around it; DC gain = slope of v(out) where it crosses vcm.
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 {{VCM}}
Vinn inn 0 {{VCM}}
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
dc vin {{SWEEP_LO}} {{SWEEP_HI}} {{SWEEP_STEP}}
let sl = deriv(v(out))
meas dc vcross when v(out)={{VCM}} cross=1
meas dc slope find sl at=$&vcross
let gdb = 20*log10(abs(slope))
echo "@@ dc_gain_sweep_db=$&gdb"
.endc
.end
