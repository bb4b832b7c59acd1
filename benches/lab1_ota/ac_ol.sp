* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench ac_ol: differential open loop for AC. The differential
* loop is closed at DC (so the op point is the unity-feedback one, with the
* input common mode held at VCM): Ed senses v(outp)-v(outn), Lfb/Cfb pass
* only its DC part, and Efp/Efn feed -/+ half of it back around VCM. For AC
* the feedback is grounded by Cfb, and the inputs are driven by ac +0.5 and
* -0.5 (Vid = 1). The sense ports are tied to the outputs (the CMFB loop
* stays closed). Prints dc_gain_db (|Vod/Vid| at 1 Hz), gbw_hz (|Vod/Vid| =
* 1) and pm_ol_deg (180 + phase of Vod/Vid at that crossing, the phase
* unwrapped from its low-frequency value) as a cross-check of loopgain.sp,
* and gbw_product_hz: |Vod/Vid| f a decade and a half below the crossing
* (f = gbw/30), on the -20 dB/decade asymptote: the gain-bandwidth product
* A0 p1 that the integrator error (baseband LPF paper, section 4, eq. 7) sees. A nulling-resistor zero
* below the crossing lifts the crossing above the product; both are printed.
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
Vcm vcm 0 {{VCM}}
Ed dd 0 outp outn 1
Lfb dd ddf 1e9
Cfb ddf 0 1
Efp inpb vcm ddf 0 -0.5
Efn innb vcm ddf 0 0.5
Vap inp inpb dc 0 ac 0.5
Van inn innb dc 0 ac -0.5
Vsp outp cmsp 0
Vsn outn cmsn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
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
let vod = v(outp) - v(outn)
let mag = abs(vod)
let gdb = db(vod)
let ph = 180/pi*cph(vod)
let ph0 = ph[0]
let phr = ph - 360*floor((ph0 + 180)/360)
meas ac a0db find gdb at=1
meas ac ugf when mag=1 fall=1
meas ac phx find phr when mag=1 fall=1
let pmol = 180 + phx
let flo = ugf/30
meas ac alo find mag at=$&flo
let gbwp = alo*flo
echo "@@ gbw_product_hz=$&gbwp"
let pmol = 180 + phx
echo "@@ dc_gain_db=$&a0db"
echo "@@ gbw_hz=$&ugf"
echo "@@ pm_ol_deg=$&pmol"
end
.endc
.end
