* ota5t bench loopgain: loop gain in unity feedback by Middlebrook/Tian
* double injection. The probe sits between the output (with its load) and
* everything it drives (inn). Phase margin at the unity loop-gain crossing,
* computed here.
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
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
echo "@@ loop_ugf_hz=$&ugf_loop"
* phase margin: the phase at the unity crossing, unwrapped against the
* phase at the lowest frequency (a negative loop gain there is positive
* feedback, a loop gain below 1 has no crossing)
let turns = floor(tph0/360 + 0.5)
let ph0w = tph0 - 360*turns
let tdb = db(tl)
let tphr = tph - 360*turns
* the curve for the datasheet's plot (crates/flow/src/figures.rs): |T| in
* dB and the phase the margin is read from, one frequency column
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat tdb tphr
if tdc <= 1
  echo "@@! loop gain at low frequency is $&tdc, below 1: no unity crossing to take a margin at"
else
  if abs(ph0w) > 90
    echo "@@! loop gain is negative at low frequency (phase $&tph0 deg): the feedback is positive"
  else
    let pm = 180 + (tphx - 360*turns)
    echo "@@ pm_deg=$&pm"
  end
end
.endc
.end
