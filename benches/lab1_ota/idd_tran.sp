* lab1_ota bench idd_tran: supply current averaged over whole periods of a
* transient.
* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
*
* What it measures: idd_tran_a, the mean current drawn from vdd (i(vdd),
* so the {{IBIAS}} bias branch, which the bench sources from vdd, is
* included) over three whole periods (1 us to 4 us) of a 1 MHz, 20 mV peak
* differential sine at the input of the differential unity follower
* (v(inp) = VCM + vs/2 + (v(outn) - v(outp))/2, v(inn) = VCM - vs/2 -
* (v(outn) - v(outp))/2: beta = 1, input common mode at {{VCM}}; the sense
* ports tied to the outputs, vcmref at {{VOCM}}, {{CLOAD}} on each output).
* It checks idd_a (op.sp, the quiescent operating-point current).
*
* Model and independence: the amplifier is class A, so the mean current over
* whole periods of a small sine equals the quiescent current up to second-
* order (distortion) terms: with 20 mV at 1 MHz the outputs move +-10 mV
* and the current through the load capacitors averages to zero over a
* period, so the two figures should agree to well under 1 %. The figure
* comes from a transient (time integration of the charge drawn), not from
* the op point's solution, and with the amplifier driven, so it catches an
* op current read from the wrong source, the wrong sign, or without the
* bias branch. The output's differential amplitude is checked (the follower
* follows: 0.9 to 1.1 of the input), else an @@! line and no figure: a
* circuit whose CMFB sense is swapped sits at an unstable equilibrium that
* an op point still solves (op.sp printed a plausible idd_a for it), while
* here the transient leaves it and the check fails.
* Measured: within 0.003 % of idd_a on the designer's netlist at tt, ss and
* ff, 0.02 % on the crude test amplifier; 0.1 % where op.sp's input common
* mode (the outputs', 9 mV below VCM) differed from this bench's.
* The full form (FULL = 1) uses a 0.2 ns maximum step instead of 1 ns.
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vcm={{VCM}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcmn 0 {vcm}
Vs vs 0 dc 0 sin(0 20m 1meg)
Eap ap vcmn vs 0 0.5
Einp inp ap outn outp 0.5
Ean an vcmn vs 0 -0.5
Einn inn an outp outn 0.5
Vsp cmsp outp 0
Vsn cmsn outn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 1u 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
if {{FULL}} = 1
  let tmax = 0.2e-9
else
  let tmax = 1e-9
end
tran $&tmax 4u 0 $&tmax
let vpo = v(outp)[0]
let vno = v(outn)[0]
let vro = v(vcmref)[0]
let lchp = abs(vpo - vro)
let lchn = abs(vno - vro)
let lchc = abs((vpo + vno)/2 - vro)
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  echo "@@! op point latched: the outputs are not where a working CMFB holds them at t = 0 (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
meas tran iavg avg i(vdd) from=1u to=4u
let vod = v(outp) - v(outn)
meas tran vmax max vod from=1u to=4u
meas tran vmin min vod from=1u to=4u
let amp = (vmax - vmin)/2/20e-3
let idt = -iavg
echo "idd_tran: output amplitude / input amplitude $&amp"
if abs(amp - 1) > 0.1
  echo "@@! idd_tran: the follower's output amplitude is $&amp of the input's: the loop is latched or not following"
else
  echo "@@ idd_tran_a=$&idt"
end
end
.endc
.end
