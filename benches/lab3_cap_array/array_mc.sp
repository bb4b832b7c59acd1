* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench array_mc: local-mismatch Monte Carlo of the array
* bench in one ngspice process (the corner's _mm section, every device
* drawn at each draw, keyed to its name and the table's seed), at tt: the
* same draws as settings_mc.sp. Per draw k, as
* the array bench (each bit's capacitance Im Y / omega at {{CAP_F}} Hz less
* code 0's, the codes put on the code pins by `alter`):
*   draw.dnl_lsb.<k>     the array's largest DNL magnitude, signed
*   draw.unit_ratio.<k>  bit 1 over twice bit 0, less 1 (two units against
*                        one on each side, both sides together): its sigma
*                        is the unit-capacitor mismatch row
* A draw whose op point lands latched prints an @@! line naming it and no
* figures, and the runner gives no statistic of that Monte Carlo.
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
$ every later plot
$ every capacitance starts as a mark no measurement leaves
let c = vector(10) * 0 - 1e30
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  let bad = 0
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
  $ the array: code 0, then each bit alone
  let j = 0
  dowhile j < 10
    let i = 0
    dowhile i < 9
      let lv = 0
      if j = i + 1
        let lv = {{VDD}}
      end
      alter vd$&i dc = $&lv
      let i = i + 1
    end
    ac lin 1 {{CAP_F}} {{CAP_F}}
    let y = (i(vin) - i(vip)) / (v(outp) - v(outn))
    let cy = imag(y) / (2 * pi * {{CAP_F}})
    let c[j] = cy
    destroy all
    let j = j + 1
  end
  let j = 0
  dowhile j < 10
    if c[j] < -1e29
      echo "@@! draw $&k: a code's capacitance was not measured"
      let bad = 1
    end
    let j = j + 1
  end
  if bad = 0
    let sum = 0
    let i = 0
    dowhile i < 9
      let sum = sum + c[i+1] - c[0]
      let i = i + 1
    end
    let lsb = sum / 511
    let dw = 0
    let below = 0
    let i = 0
    dowhile i < 9
      let cb = c[i+1] - c[0]
      let d = (cb - below) / lsb - 1
      if abs(d) > abs(dw)
        let dw = d
      end
      let below = below + cb
      let i = i + 1
    end
    let ur = (c[2] - c[0]) / (2 * (c[1] - c[0])) - 1
    echo "@@ draw.dnl_lsb.$&k=$&dw"
    echo "@@ draw.unit_ratio.$&k=$&ur"
  end
  let c = vector(10) * 0 - 1e30
  let k = k + 1
end
.endc
.end
