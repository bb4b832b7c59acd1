* ota5t bench loopgain: loop gain in unity feedback by Middlebrook/Tian
* double injection. The probe sits between the output (with its load) and
* everything it drives (inn). Phase margin at the unity loop-gain crossing.
{{LIB}}
.include dut.spice
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 {{VCM}}
Cl out 0 {{CLOAD}}
Vprb fb out dc 0 ac 1
Iprb 0 fb dc 0 ac 0
Vfb fb inn 0
Xdut {{PORTS}} {{SUBCKT}}
.control
op
ac dec {{AC_PPD}} 1 10g
alter vprb acmag=0
alter iprb acmag=1
ac dec {{AC_PPD}} 1 10g
let tv = -ac1.v(out)/ac1.v(fb)
let ia = ac2.i(vprb)
let ti = ia/(1-ia)
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let tdc = tmag[0]
let tph0 = tph[0]
meas ac ugf_loop when tmag=1 fall=1
meas ac tphx find tph when tmag=1 fall=1
echo "@@ loop_dc=$&tdc"
echo "@@ loop_ph0_deg=$&tph0"
echo "@@ loop_ugf_hz=$&ugf_loop"
echo "@@ loop_phx_deg=$&tphx"
.endc
.end
