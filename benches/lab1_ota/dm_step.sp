* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench dm_step: the output common mode during a large differential
* step, a second bench beside slew.sp (which gives the row's figure) to
* check it by another circuit and another reading.
*
* What it measures: the differential unity follower driven as in settle.sp,
* by ideal controlled sources that close the loop with beta = 1 and hold the
* input common mode at VCM:
*   v(inp) = VCM + vs/2 + (v(outn) - v(outp))/2
*   v(inn) = VCM - vs/2 + (v(outp) - v(outn))/2
* so Vod = v(outp) - v(outn) follows vs, the same large step as slew.sp's
* (vs from -0.4 V to +0.4 V at 20 ns, back at 520 ns, 0.1 ns edges). The
* output common mode is formed by ideal sources, v(cmd) = (v(outp) +
* v(outn))/2 - v(vcmref), and read as vectors (vecmax, vecmin of v(cmd)
* over the record), not by `meas` on a `let` vector as slew.sp does.
* Keys: dm_step_cm_high_v, dm_step_cm_low_v (the highest and lowest
* deviation of the output common mode from vcmref), dm_step_cm_dev_v (the
* one of larger magnitude, with its sign).
*
* Why it is independent of slew.sp's figure: another connection (the inputs
* are not the outputs through series sources: the input common mode stays
* at VCM instead of following the output common mode, and the outputs do
* not drive the input pair's gates), another forming of the common mode
* (controlled sources, not vector arithmetic) and another reading of its
* extremes. A common mode formed as the difference, a half left out, the
* smaller peak taken for the larger or a sign swapped in either bench
* moves one figure and not the other. The two differ physically only by
* the input pair's common-mode path (the tail node follows the input
* common mode in slew.sp) and the gate load; on lab1_ota's schematic the
* two agree within a few % (the datasheet's cross-check).
*
* Checked in the run, else no figure (an @@! line): the op point follows
* the input (Vod within 10 % of -0.4 V at t = 0: else latched), and each
* edge steps Vod by 0.8 V within 10 % (measured on the plateaus at 515 ns
* and 999 ns): a follower that clips or does not follow makes no large step.
* The op point is the intended one (benches/README.md, "The operating
* point"); where the DC helper is needed it ramps off before the first
* edge and never acts in the transient.
* Time steps: at most 0.4 ns as slew.sp (FULL = 1: 0.02 ns).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vcm={{VCM}} vst=0.4
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcmn 0 {vcm}
Vs vs 0 dc {-vst} pulse({-vst} {vst} 20n 0.1n 0.1n 500n 1000n)
Eap ap vcmn vs 0 0.5
Einp inp ap outn outp 0.5
Ean an vcmn vs 0 -0.5
Einn inn an outp outn 0.5
Vsp cmsp outp 0
Vsn cmsn outn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
* the output common mode against vcmref: cmh = v(outp)/2 - v(vcmref),
* cmd = cmh + v(outn)/2
Ecmh cmh 0 outp vcmref 0.5
Ecmv cmv cmh vcmref 0 -0.5
Ecmd cmd cmv outn 0 0.5
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 20n 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let tstep = 0.4n - 0.38n*{{FULL}}
tran $&tstep 1000n 0 $&tstep
let vpo = v(outp)[0]
let vno = v(outn)[0]
let vod0 = vpo - vno
if abs(vod0 + 0.4) > 0.04
  echo "@@! op point latched: the outputs do not follow the input at t = 0 (outp $&vpo V, outn $&vno V: Vod $&vod0 V for an input of -0.4 V, more than 10 % off)"
else
  let vod = v(outp) - v(outn)
  meas tran vh find vod at=515n
  meas tran vl2 find vod at=999n
  let sw1 = vh - vod0
  let sw2 = vh - vl2
  if abs(sw1 - 0.8) > 0.08 or abs(sw2 - 0.8) > 0.08
    echo "@@! dm_step: the output steps by $&sw1 V (rising) and $&sw2 V (falling) for 0.8 V at the input: the follower does not follow (latched, clipped or not of unity gain)"
  else
    let hi = vecmax(v(cmd))
    let lo = vecmin(v(cmd))
    let dev = lo
    if hi + lo > 0
      let dev = hi
    end
    echo "@@ dm_step_cm_high_v=$&hi"
    echo "@@ dm_step_cm_low_v=$&lo"
    echo "@@ dm_step_cm_dev_v=$&dev"
  end
end
.endc
.end
