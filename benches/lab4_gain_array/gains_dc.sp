* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench gains_dc: the second method for the gain, no AC
* analysis: at codes 0, 1, 79 and 80 (the gains' ends), two DC op points with the inputs
* at {{VCM}} +- {{VID_DC}}/2 and then -+ (a differential input of
* +{{VID_DC}} and -{{VID_DC}}); the gain is the outputs' difference between
* them over 2 x {{VID_DC}} (the OTA's offset falls out).
* Prints:
*   gain_dc_v_<k>   (v_od(+) - v_od(-)) / (2 x {{VID_DC}}), k = 0, 1, 79, 80
*   step_dc_db_<k>  20 log10(gain_dc_v_<k> / gain_dc_v_<k-1>), k = 1, 80
* held against the gains bench's gain_v_<k> and step_db_<k> (the table's
* cross-checks gain_dc_<k>, step_dc_<k>).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option noopiter gminfactor=1000 klu
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 {{VCM}}
Vin inn 0 {{VCM}}
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let codes = vector(4)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 79
let codes[3] = 80
let vp = {{VCM}} + {{VID_DC}} / 2
let vm = {{VCM}} - {{VID_DC}} / 2
let gprev = 0
let latched = 0
let yp = 0
let ym = 0
let g = 0
let st = 0
let m = 0
dowhile m < 4
  let k = codes[m]
  let i = 0
  dowhile i < 7
    let lv = (floor(k / 2^i) - 2 * floor(k / 2^(i+1))) * {{VDD}}
    alter vg$&i dc = $&lv
    let i = i + 1
  end
  alter vip dc = $&vp
  alter vin dc = $&vm
  op
  let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
  if abs(v(outp) - v(vcmref)) > 0.3 or abs(v(outn) - v(vcmref)) > 0.3 or ec > {{OP_CM_BAND}}
    let latched = 1
  end
  let yp = v(outp) - v(outn)
  destroy all
  alter vip dc = $&vm
  alter vin dc = $&vp
  op
  let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
  if abs(v(outp) - v(vcmref)) > 0.3 or abs(v(outn) - v(vcmref)) > 0.3 or ec > {{OP_CM_BAND}}
    let latched = 1
  end
  let ym = v(outp) - v(outn)
  destroy all
  if latched = 1
    echo "@@! op point latched at code $&k: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref"
    let m = 4
  else
    let g = (yp - ym) / (2 * {{VID_DC}})
    echo "@@ gain_dc_v_$&k=$&g"
    if k = 1 or k = 80
      if g > 0 and gprev > 0
        let st = db(g / gprev)
        echo "@@ step_dc_db_$&k=$&st"
      end
    end
    let gprev = g
  end
  let m = m + 1
end
.endc
.end
