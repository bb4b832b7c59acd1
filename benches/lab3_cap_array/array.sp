* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench array: the array's capacitance at each code that
* turns one bit on, from the section's feedback admittance, in one ngspice
* process (the code pins driven by sources, each code put on them by
* `alter`). Inputs ac +0.5 / -0.5 around {{VCM}}: the input sources'
* currents are what flows into the summing nodes (virtual grounds), so the
* feedback admittance is Y = (i_p - i_n) / Vod and its capacitance
* Im(Y) / (2 pi f), at f = {{CAP_F}} Hz, where the switches' on-resistance
* is out of sight and what the OTA's finite gain adds is the same at every
* code. Prints:
*   c_code0_f      the capacitance at code 0 (every switch off)
*   c_code_32_f, c_code_256_f  at codes 32 and 256 (bit 5 alone, bit 8
*                  alone), checked against the charge bench
*   c_bit_<i>      C(2^i) - C(0): bit i's capacitance, F, i = 0 .. 8
*   c_lsb_f        the array's mean step: the sum of the bits over 511
*   dnl_<j>        the step where bit j turns on and every lower bit off
*                  (code 2^j - 1 to 2^j): (C_j - sum of the lower bits) /
*                  c_lsb_f - 1, LSB; the bits' branches are apart (each
*                  its own capacitor, switch and node between the output
*                  and the summing node), so every code's capacitance is
*                  the code-0 one plus its bits', and these nine steps are
*                  every step the codes make
*   dnl_lsb        the largest magnitude of the nine, signed (the row)
*   unit_ratio     bit 1's capacitance over twice bit 0's, less 1 (two
*                  units against one on each side, both sides together)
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
$ every capacitance starts as a mark no measurement leaves
let c = vector(10) * 0 - 1e30
let latched = 0
let nok = 0
let j = 0
dowhile j < 10
  $ j = 0: code 0; j = 1 .. 9: bit j - 1 alone
  let i = 0
  dowhile i < 9
    let lv = 0
    if j = i + 1
      let lv = {{VDD}}
    end
    alter vd$&i dc = $&lv
    let i = i + 1
  end
  if j = 0
    $ the op point once: the code moves only the switches' nodes
    op
    let lchp = abs(v(outp) - v(vcmref))
    let lchn = abs(v(outn) - v(vcmref))
    let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
    if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
      let vpo = v(outp)
      let vno = v(outn)
      echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
      let latched = 1
    end
    destroy all
  end
  if latched = 0
    ac lin 1 {{CAP_F}} {{CAP_F}}
    let y = (i(vin) - i(vip)) / (v(outp) - v(outn))
    let cy = imag(y) / (2 * pi * {{CAP_F}})
    let c[j] = cy
    let nok = nok + 1
  end
  destroy all
  let j = j + 1
end
let nc = 0
let j = 0
dowhile j < 10
  if c[j] > -1e29
    let nc = nc + 1
  end
  let j = j + 1
end
if nc < 10
  echo "@@! a code's capacitance was not measured"
end
if nok = 10 and nc = 10
  let c0 = c[0]
  echo "@@ c_code0_f=$&c0"
  let c32 = c[6]
  let c256 = c[9]
  echo "@@ c_code_32_f=$&c32"
  echo "@@ c_code_256_f=$&c256"
  let sum = 0
  let i = 0
  dowhile i < 9
    let cb = c[i+1] - c[0]
    echo "@@ c_bit_$&i=$&cb"
    let sum = sum + cb
    let i = i + 1
  end
  let lsb = sum / 511
  echo "@@ c_lsb_f=$&lsb"
  let worst = 0
  let below = 0
  let i = 0
  dowhile i < 9
    let cb = c[i+1] - c[0]
    let d = (cb - below) / lsb - 1
    echo "@@ dnl_$&i=$&d"
    if abs(d) > abs(worst)
      let worst = d
    end
    let below = below + cb
    let i = i + 1
  end
  echo "@@ dnl_lsb=$&worst"
  let ur = (c[2] - c[0]) / (2 * (c[1] - c[0])) - 1
  echo "@@ unit_ratio=$&ur"
end
.endc
.end
