* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench settings_mc: local-mismatch Monte Carlo of the
* settings bench in one ngspice process (the corner's _mm section: every
* fet's threshold, every res_high_po's body and heads and every MIM
* capacitor drawn at each draw, keyed to the device's name and the table's
* seed: benches/README.md, "The mismatch Monte Carlo"), at tt; the twelve codes
* put on the code pins by `alter`, which draws nothing. Per draw k:
*   draw.fc_err.<k>  the largest magnitude over the twelve settings of the
*                    -3 dB frequency (3.0103 dB under the 1 kHz gain,
*                    {{MC_AC_PPD}} points per decade) against
*                    {{F3DB_OVER_FC}} x the setting over {{RC_SCALE}} (1 at
*                    tt, 27 C: a draw's RC mismatch is part of what the row
*                    grades), signed
* The op point is checked once per draw; a draw whose op point lands
* latched prints an @@! line naming it and no figure, and the runner gives
* no statistic of that Monte Carlo. array_mc.sp draws the same circuits
* (the same keyed draws).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 dc {{VCM}} ac 0.5
Vin inn 0 dc {{VCM}} ac -0.5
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
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
$ vectors made before any analysis live in the constants plot, seen from
$ every later plot; values an analysis command reads go as strings
let fexp = 0
let fhi = 0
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
let c = vector(10) * 0 - 1e30
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  let bad = 0
  let worst = 0
  $ the twelve settings
  let m = 0
  dowhile m < 12
    let code = codes[m]
    let i = 0
    dowhile i < 9
      let lv = (floor(code / 2^i) - 2 * floor(code / 2^(i+1))) * {{VDD}}
      alter vd$&i dc = $&lv
      let i = i + 1
    end
    let s = m + 1
    if m = 0
      op
      let ep = abs(v(outp) - v(vcmref))
      let en = abs(v(outn) - v(vcmref))
      let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
      if ep > 0.3 or en > 0.3 or ec > {{OP_CM_BAND}}
        let vpo = v(outp)
        let vno = v(outn)
        echo "@@! draw $&k: op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
        let bad = 1
      end
      destroy all
    end
    if bad = 0
      let fexp = {{F3DB_OVER_FC}} * s * {{FC_STEP}} / {{RC_SCALE}}
      let fhi = 2.5 * fexp
      set fhis = "$&fhi"
      ac dec {{MC_AC_PPD}} 1k $fhis
      let g = db(v(outp) - v(outn))
      let g0 = -1e30
      meas ac g0 find g at=1k
      let lvl = g0 - 3.0103
      let f3 = -1
      meas ac f3 when g=lvl fall=last
      if f3 > 0.4 * fexp and g0 > -1e29
        let ferr = f3 / fexp - 1
        if abs(ferr) > abs(worst)
          let worst = ferr
        end
      else
        echo "@@! draw $&k: setting $&s: the gain does not fall 3 dB under its 1 kHz level between 0.4 and 2.5 times the expected cut-off"
        let bad = 1
      end
    end
    destroy all
    let m = m + 1
  end
  if bad = 0
    echo "@@ draw.fc_err.$&k=$&worst"
  end
  let k = k + 1
end
.endc
.end
