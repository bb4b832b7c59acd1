* lab1_ota bench dc_sweep: differential DC gain from the slope of an
* open-loop DC transfer sweep.
* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
*
* What it measures: dc_gain_sweep_db = 20 log10 of d(vod)/d(vid) where the
* open-loop transfer crosses vod = v(outp) - v(outn) = 0, with the input
* common mode held at {{VCM}} (v(inp) = VCM + vid/2, v(inn) = VCM - vid/2), the
* sense ports tied to the outputs (the CMFB loop closed), vcmref at {{VOCM}},
* {{CLOAD}} on each output. It checks dc_gain_db (ac_ol: |Vod/Vid| at 1 Hz)
* from DC solutions only: no AC analysis, no inductor-capacitor loop opening.
*
* Model: at DC the slope of the transfer at its zero crossing is the small-
* signal differential gain A0 (the AC value at 1 Hz, far below the dominant
* pole). The slope is a central difference around the crossing (below), so
* the even-order curvature cancels.
*
* Finding the linear region: the input offset moves it (at 80 dB the output
* swings 1 V over 100 uV), so the bench first solves the op point with the
* differential loop closed (vid = vd - vod through a switchable feedback
* source, the input common mode still at VCM): there vid = -vod = vx, within
* vx/A0 of the open-loop zero crossing. Then it opens the loop (the
* feedback is taken through a 1 mohm / 1 Tohm divider whose arms are swapped
* by alter, leaving 1e-15 of it), sweeps vid over vx +- 50 uV in 1 uV steps
* to find the crossing, and sweeps again over the crossing +- 2 h in steps
* of h/10 (h/50 in the full form, FULL = 1), h = 1 uV (0.1 uV steps), or
* 10 mV / (coarse slope) where the gain exceeds 80 dB. The slope is the
* central difference over +-h around the fine crossing (+-10 mV of output
* at 80 dB).
* Why not 1000 points of 0.1 uV: on the designer's netlist at tt every
* open-loop point needed ngspice's dynamic gmin stepping (about 450 Newton
* iterations a point), 20 s for the sweep; 141 points take under 3 s.
* A transfer with no crossing, or a negative slope (outp inverting from inp,
* or a latched op point), is a bench error (@@!).
*
* Checked: on behavioural amplifiers of 74 and 100 dB (the latter with 3 mV
* of input offset) the sweep read the gain to 0.001 dB; on the crude test
* amplifier with a 3 mV offset (a 5 % pair mismatch) 71.843 dB against
* ac_ol's 71.843 dB.
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option reltol=1e-6 vntol=1e-10 abstol=1e-15
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcmn 0 {{VCM}}
Vd vd 0 0
* feedback: fsrc = -vod/2, passed to fk (closed) or not (open)
Efb fsrc 0 outn outp 0.5
Rk1 fsrc fk 1e-3
Rk2 fk 0 1e12
Eap ap vcmn vd 0 0.5
Einp inp ap fk 0 1
Ean an vcmn vd 0 -0.5
Einn inn an fk 0 -1
Vsp cmsp outp 0
Vsn cmsn outn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
op
let lchp = abs(v(outp) - v(vcmref))
let lchn = abs(v(outn) - v(vcmref))
let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  let vpo = v(outp)
  let vno = v(outn)
  echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
let vx = v(inp) - v(inn)
let vodc = v(outp) - v(outn)
echo "dc_sweep: closed-loop vid $&vx V, vod $&vodc V"
alter rk1 = 1e12
alter rk2 = 1e-3
* coarse: +-50 uV around the closed-loop estimate, 1 uV steps
let lo = vx - 50e-6
let hi = vx + 50e-6
dc vd $&lo $&hi 1e-6
let vod = v(outp) - v(outn)
let vz0 = 1e3
meas dc vz0 when vod=0 cross=1
let ac0 = 0
if abs(vz0) < 1
  let za = vz0 - 1e-6
  let zb = vz0 + 1e-6
  meas dc va0 find vod at=$&za
  meas dc vb0 find vod at=$&zb
  let ac0 = (vb0 - va0)/2e-6
end
echo "dc_sweep: coarse crossing at vd = $&vz0 V, slope $&ac0"
let a0 = 0
if ac0 > 0
* fine: +-2 h around the crossing in steps of h/10 (h/50 in the full form),
* h = 1 uV, or less where the gain is so high that +-h would leave the
* linear region (h = 10 mV / coarse slope, at least 1 nV)
  let h = 1e-6
  if 0.01/ac0 < h
    let h = 0.01/ac0
  end
  if h < 1e-9
    let h = 1e-9
  end
  let st = h/10
  if {{FULL}} = 1
    let st = h/50
  end
  let lo = vz0 - 2*h
  let hi = vz0 + 2*h
* (vectors stay with the plot they were made in: carry h across as text)
  set hs = "$&h"
  dc vd $&lo $&hi $&st
  let h = $hs
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let vz = 1e3
  meas dc vz when vod=0 cross=1
  if abs(vz) < 1
    let za = vz - h
    let zb = vz + h
    meas dc va find vod at=$&za
    meas dc vb find vod at=$&zb
    let a0 = (vb - va)/(2*h)
    echo "dc_sweep: fine crossing at vd = $&vz V, h = $&h V, slope $&a0"
  end
end
if a0 > 0
  let gdb = 20*log10(a0)
  echo "@@ dc_gain_sweep_db=$&gdb"
else
  echo "@@! dc_sweep: no rising zero crossing of v(outp)-v(outn) within 50 uV of the closed-loop offset: the op point is latched or outp is inverting from inp"
end
end
.endc
.end
