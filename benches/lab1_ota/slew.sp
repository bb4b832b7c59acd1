* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench slew: a large differential step in unity feedback. The
* inputs are driven through series sources (inn = outp + Vsn, inp = outn +
* Vsp, sense ports tied to the outputs), so the amplifier is a unity
* follower of Vsp - Vsn: the differential output Vod = v(outp)-v(outn) steps
* from -0.4 V to +0.4 V at 20 ns and back at 520 ns (each output swings
* +-0.2 V around vcmref). Slew rates are of the DIFFERENTIAL output, the
* mean slope from 20 % to 60 % of each edge (the slewing part; the linear
* tail comes later):
*   slew_rise_vps (Vod rising), slew_fall_vps (Vod falling, as a positive
*   number), slew_vps = the smaller of the two.
* The slew of each output is half of these for a symmetric circuit; a
* circuit whose halves differ can slew faster on one edge than the other,
* so each edge is measured on its own: the rising one between 20 ns and
* 520 ns, the falling one between 520 ns and 1000 ns.
* Levels: each edge's levels are its settled plateaus, not values taken on
* trust at fixed times: the low level before the first edge is the op point
* (DC, settled by construction), the high level Vod at 515 ns and the low
* level after the falling edge Vod at 999 ns, each taken only once the last
* 100 ns before it (415-515 ns, 899-999 ns) show Vod flat within 1 % of
* the step. At t = 0 the outputs must follow the input (Vod within 10 % of
* -0.4 V), else the op point is latched; their common mode is not judged
* here (a large differential signal may move it; the table's own rows
* grade it). A follower that does not follow (its step is not 0.8 V within
* 10 %: latched, clipped or not of unity gain), an edge that has not
* settled by the end of its half period, or an edge that never crosses its
* 20 % or 60 % level, is a bench error (@@!) naming the edge, and gives no
* figure.
* The output common mode during the step: vcmd = (v(outp) + v(outn))/2 -
* v(vcmref) over the whole record (the op point at Vod = -0.4 V, both edges,
* both plateaus), its highest and lowest value (slew_cm_high_v,
* slew_cm_low_v) and the one of larger magnitude with its sign
* (slew_cm_dev_v, the vocm_slew row's figure), given once the follower
* follows and steps by 0.8 V (the checks above), whether or not its edges
* settle: a design whose common mode swings is graded on it, not refused.
* Checked against dm_step.sp (another connection and another reading).
* The op point is the intended one (benches/README.md, "The operating
* point"); where the DC helper is needed it ramps off before the first
* edge and never acts in the transient; the common mode from t = 0 then
* includes the helper's quiet time, when it holds the common mode within
* op_cm_band of vcmref, and the circuit's own after it.
* Time steps: at most 0.4 ns (the full form, FULL = 1: 0.02 ns); an edge's
* 20 % to 60 % part lasts about 5 ns. On lab1_ota's R+C extraction at tt
* (um build at ee8d296) 0.1, 0.2 and 0.4 ns gave slew rates within 0.07 %.
* The common-mode kick rises within a nanosecond: on lab1_ota's schematic
* at tt 0.4, 0.2, 0.1 and 0.02 ns gave slew_cm_dev_v = 38.30, 38.14, 38.04
* and 37.99 mV (0.8 %; umcheck's filled deck at 8f59d3f, its step changed).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vst=0.4
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vsp inp outn dc {-vst/2} pulse({-vst/2} {vst/2} 20n 0.1n 0.1n 500n 1000n)
Vsn inn outp dc {vst/2} pulse({vst/2} {-vst/2} 20n 0.1n 0.1n 500n 1000n)
Vcp outp cmsp 0
Vcn outn cmsn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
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
  let vl = vod[0]
  meas tran vh find vod at=515n
  meas tran vl2 find vod at=999n
  meas tran hmax max vod from=415n to=515n
  meas tran hmin min vod from=415n to=515n
  meas tran lmax max vod from=899n to=999n
  meas tran lmin min vod from=899n to=999n
  let sw1 = vh - vl
  let sw2 = vh - vl2
  let dh = hmax - hmin
  let dl = lmax - lmin
  let ok = 1
  if abs(sw1 - 0.8) > 0.08 or abs(sw2 - 0.8) > 0.08
    echo "@@! slew: the output steps by $&sw1 V (rising) and $&sw2 V (falling) for 0.8 V at the input: the follower does not follow (latched, clipped or not of unity gain)"
    let ok = 0
  end
  if ok = 1
* the output common mode against vcmref over the whole record (the op point
* at Vod = -0.4 V, both edges, both plateaus): its highest and lowest
* deviation, and the one of larger magnitude with its sign
    let vcmd = (v(outp) + v(outn))/2 - v(vcmref)
    meas tran cmhi max vcmd from=0 to=1000n
    meas tran cmlo min vcmd from=0 to=1000n
    let cmdev = cmhi
    if abs(cmlo) > abs(cmhi)
      let cmdev = cmlo
    end
    echo "@@ slew_cm_high_v=$&cmhi"
    echo "@@ slew_cm_low_v=$&cmlo"
    echo "@@ slew_cm_dev_v=$&cmdev"
  end
  if ok = 1 and dh > 0.01*abs(sw1)
    echo "@@! slew: the rising edge has not settled by 515 ns: Vod still moves $&dh V over the last 100 ns (more than 1 % of the step)"
    let ok = 0
  end
  if ok = 1 and dl > 0.01*abs(sw2)
    echo "@@! slew: the falling edge has not settled by 999 ns: Vod still moves $&dl V over the last 100 ns (more than 1 % of the step)"
    let ok = 0
  end
  if ok = 1
    let a20 = vl + 0.2*sw1
    let a60 = vl + 0.6*sw1
    let b20 = vh - 0.2*sw2
    let b60 = vh - 0.6*sw2
    let tr20 = -1
    let tr60 = -1
    let tf20 = -1
    let tf60 = -1
    meas tran tr20 when vod=$&a20 rise=1 from=20n to=520n
    meas tran tr60 when vod=$&a60 rise=1 from=20n to=520n
    meas tran tf20 when vod=$&b20 fall=1 from=520n to=1000n
    meas tran tf60 when vod=$&b60 fall=1 from=520n to=1000n
    if tr20 < 0 or tr60 <= tr20
      echo "@@! slew: the rising edge does not cross 20 % and then 60 % of its step"
      let ok = 0
    end
    if tf20 < 0 or tf60 <= tf20
      echo "@@! slew: the falling edge does not cross 20 % and then 60 % of its step"
      let ok = 0
    end
  end
  if ok = 1
    let sr = 0.4*sw1/(tr60 - tr20)
    let sf = 0.4*sw2/(tf60 - tf20)
    let smin = sr
    if sf < sr
      let smin = sf
    end
    echo "@@ slew_rise_vps=$&sr"
    echo "@@ slew_fall_vps=$&sf"
    echo "@@ slew_vps=$&smin"
  end
end
.endc
.end
