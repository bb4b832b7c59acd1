* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench array_tran: the array's capacitance from the charge
* it takes, in the time domain (no AC analysis), in one ngspice process:
* codes 32 (bit 5) and 256 (bit 8) put on the code pins by `alter`, each
* with a differential input step of {{STEP_V}} V at {{STEP_T0}} s. The input
* sources' currents flow into the summing nodes (virtual grounds) and on
* through the feedback: the part that the feedback's resistance does not
* carry charges its capacitance. With i_d = i_p - i_n and Vod each less its
* value before the edge, G = i_d / Vod at the end (the feedback's
* conductance) and
*   C = (integral of i_d - G x integral of Vod) / Vod(end)
* over the run, {{TRAN_TAUS}} time constants of the code (expected from
* the highest setting's code {{CODE_12}} over {{RC_SCALE}}; for a code
* below it, that setting's), {{TRAN_PTS}} steps per time constant (four times as many below that
* code). Prints:
*   c_tran_code_<c>   C at code c, F: checked against the array bench's
*                     c_code_<c>_f (code 0's own response is the OTA's
*                     nanoseconds, which this method does not resolve to a
*                     femtofarad: no code below the highest setting's is
*                     taken alone)
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param t0={{STEP_T0}} hv={{STEP_V}}/2
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 dc {{VCM}} pwl(0 {{VCM}} {t0} {{VCM}} {t0+1n} {{{VCM}}+hv})
Vin inn 0 dc {{VCM}} pwl(0 {{VCM}} {t0} {{VCM}} {t0+1n} {{{VCM}}-hv})
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vcb cb_en 0 0
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 {0.5*t0} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let codes = vector(2)
let codes[0] = 32
let codes[1] = 256
let tau12 = 1 / (2 * pi * {{F3DB_OVER_FC}} * 12 * {{FC_STEP}}) * {{RC_SCALE}}
let k = 0
dowhile k < 2
  let code = codes[k]
  let i = 0
  dowhile i < 9
    let lv = (floor(code / 2^i) - 2 * floor(code / 2^(i+1))) * {{VDD}}
    alter vd$&i dc = $&lv
    let i = i + 1
  end
  $ the code's time constant, and the highest setting's at least
  let tau = tau12
  $ below it the OTA's own nanoseconds are in the response: finer steps
  let tmax = tau12 / (4 * {{TRAN_PTS}})
  if code > {{CODE_12}}
    let tau = tau12 * code / {{CODE_12}}
    let tmax = tau / {{TRAN_PTS}}
  end
  let tstop = {{STEP_T0}} + {{TRAN_TAUS}} * tau
  let ta = 0.6 * {{STEP_T0}}
  let tend = tstop - tmax
  tran $&tmax $&tstop 0 $&tmax
  let cc = -1e30
  let id = i(vin) - i(vip)
  let vod = v(outp) - v(outn)
  meas tran id0 avg id from=$&ta to={{STEP_T0}}
  meas tran v0 avg vod from=$&ta to={{STEP_T0}}
  meas tran idf find id at=$&tend
  meas tran vf find vod at=$&tend
  let di = id - id0
  let dv = vod - v0
  meas tran qi integ di from={{STEP_T0}} to=$&tend
  meas tran qv integ dv from={{STEP_T0}} to=$&tend
  let g = (idf - id0) / (vf - v0)
  let cc = (qi - g * qv) / (vf - v0)
  if cc > -1e29
    echo "@@ c_tran_code_$&code=$&cc"
  else
    echo "@@! code $&code: the step's charge was not measured"
  end
  destroy all
  let k = k + 1
end
.endc
.end
