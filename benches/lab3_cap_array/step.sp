* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench step: the section's time constant at each of the
* twelve settings from a step, in the time domain (no AC analysis), in one
* ngspice process: each setting's code {{CODE_1}} .. {{CODE_12}} put on the
* code pins by `alter`, then a transient: a differential input step of
* {{STEP_V}} V (half on each input, around {{VCM}}) at {{STEP_T0}} s, 1 ns
* edge, the largest time step tau / {{STEP_PTS}}, tau expected from the
* setting over {{RC_SCALE}}. The output's tail, once the OTA's own fast
* pole has died, is the section's pole alone: Vod = Vf - A exp(-t / tau_s),
* so three samples a time T apart, v1 v2 v3 at 1, 2 and 3 tau after the
* edge, give tau_s without the final value:
*   tau_s_<k>       -T / ln((v3 - v2) / (v2 - v1)), T = tau
*   f_step_hz_<k>   1 / (2 pi tau_s_<k>): checked against the settings
*                   bench's -3 dB frequency
*   fc_err_step     the largest magnitude over the twelve of f_step_hz_<k>
*                   against {{F3DB_OVER_FC}} x the setting over {{RC_SCALE}}
* The DC helper, where needed, is ramped to 0 before the edge.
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
let codes = vector(12)
let codes[0] = {{CODE_1}}
let codes[1] = {{CODE_2}}
let codes[2] = {{CODE_3}}
let codes[3] = {{CODE_4}}
let codes[4] = {{CODE_5}}
let codes[5] = {{CODE_6}}
let codes[6] = {{CODE_7}}
let codes[7] = {{CODE_8}}
let codes[8] = {{CODE_9}}
let codes[9] = {{CODE_10}}
let codes[10] = {{CODE_11}}
let codes[11] = {{CODE_12}}
let worst = 0
let nok = 0
let k = 0
dowhile k < 12
  let code = codes[k]
  let i = 0
  dowhile i < 9
    let lv = (floor(code / 2^i) - 2 * floor(code / 2^(i+1))) * {{VDD}}
    alter vd$&i dc = $&lv
    let i = i + 1
  end
  let s = k + 1
  let fexp = {{F3DB_OVER_FC}} * s * {{FC_STEP}} / {{RC_SCALE}}
  let tau = 1 / (2 * pi * fexp)
  let tmax = tau / {{STEP_PTS}}
  let tstop = {{STEP_T0}} + 3.2 * tau
  let t1 = {{STEP_T0}} + tau
  let t2 = {{STEP_T0}} + 2 * tau
  let t3 = {{STEP_T0}} + 3 * tau
  tran $&tmax $&tstop 0 $&tmax
  let vod = v(outp) - v(outn)
  let taus = -1
  meas tran v1 find vod at=$&t1
  meas tran v2 find vod at=$&t2
  meas tran v3 find vod at=$&t3
  let q = (v3 - v2) / (v2 - v1)
  if q > 0 and q < 1
    let taus = -tau / ln(q)
  end
  if taus > 0
    let fs = 1 / (2 * pi * taus)
    let ferr = fs / fexp - 1
    echo "@@ tau_s_$&s=$&taus"
    echo "@@ f_step_hz_$&s=$&fs"
    if abs(ferr) > abs(worst)
      let worst = ferr
    end
    let nok = nok + 1
  else
    echo "@@! setting $&s (code $&code): the step's tail is not an exponential decay (samples at 1, 2 and 3 expected time constants after the edge)"
  end
  destroy all
  let k = k + 1
end
if nok = 12
  echo "@@ fc_err_step=$&worst"
end
.endc
.end
