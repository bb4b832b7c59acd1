* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench loopgain_cm: common-mode loop gain in unity feedback
* (crossed: outp drives inn and cmsp, outn drives inp and cmsn) by Tian
* double injection with the two output probes of loopgain.sp driven IN
* phase. The probes sit between each output port (with its load) and
* everything it drives, so they break the whole CM loop: the CMFB through
* the sense ports and the input-CM path through the inputs.
*   tv = -Vc(out)/Vc(fb) (sums), i = i(Vprbp) + i(Vprbn), ti = i/(2-i),
*   T = (tv ti - 1)/(tv + ti + 2).
* The phase is unwrapped from its value at 1 Hz; pm_cmfb_deg = 180 + phase
* at |T| = 1. A CM loop gain below 1 at low frequency or a positive CM
* feedback is a bench error and no pm_cmfb_deg is printed.
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Vprbp fbp outp dc 0 ac 1
Iprbp 0 fbp dc 0 ac 0
Vprbn fbn outn dc 0 ac 1
Iprbn 0 fbn dc 0 ac 0
Vfp fbp inn 0
Vfn fbn inp 0
Vsp fbp cmsp 0
Vsn fbn cmsn 0
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
* The op point is solved once for the first AC run and the latch check
* alike: the AC run keeps it as a plot of its own (keepopinfo), which the
* check reads (`setplot previous`) before the figures are taken from the
* AC plot; no separate `op` solves it again.
.option keepopinfo
.control
let ppd = 20 + 80*{{FULL}}
ac dec $&ppd 1 10g
set acplot = $curplot
setplot previous
let lchp = abs(v(outp) - v(vcmref))
let lchn = abs(v(outn) - v(vcmref))
let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  let vpo = v(outp)
  let vno = v(outn)
  echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
setplot $acplot
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
ac dec $&ppd 1 10g
let tv = -(ac1.v(outp) + ac1.v(outn))/(ac1.v(fbp) + ac1.v(fbn))
let ia = ac2.i(vprbp) + ac2.i(vprbn)
let ti = ia/(2 - ia)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(tl)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tdc = tdb[0]
let tph0 = tph[0]
let tphr = tph - 360*floor((tph0 + 180)/360)
let tph0r = tphr[0]
* the curve for the datasheet's plot (crates/flow/src/figures.rs): |T| in
* dB and the phase the margin is read from, one frequency column
set wr_singlescale
set wr_vecnames
wrdata loopgain_cm.dat tdb tphr
echo "@@ cm_loop_dc_db=$&tdc"
if tmag[0] < 1
  echo "@@! CM loop gain below 1 at low frequency"
else
  if abs(tph0r) > 90
    echo "@@! CM feedback is positive at low frequency (phase $&tph0r deg)"
  else
    meas ac ugf_cm when tmag=1 fall=1
    meas ac tphx find tphr when tmag=1 fall=1
    let pm = 180 + tphx
    echo "@@ cm_ugf_hz=$&ugf_cm"
    echo "@@ pm_cmfb_deg=$&pm"
  end
end
end
.endc
.end
