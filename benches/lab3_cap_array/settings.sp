* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench settings: the section's cut-off at each of the
* twelve settings, in one ngspice process: the code pins are driven by
* sources, each setting's code {{CODE_1}} .. {{CODE_12}} (the table's
* params, lab 2's synthesis) put on them by `alter` (a bit at {{VDD}} or
* 0 V), then an AC analysis; cb_en at 0 V (no bypass, lab 3's part 2).
* Inputs ac +0.5 / -0.5 (Vid = 1) around {{VCM}}, {{CLOAD}} on each output.
* Prints, for setting k = 1 .. 12 (k x {{FC_STEP}} Hz):
*   f3db_hz_<k>   where the gain falls 3.0103 dB under its 1 kHz level (a
*                 first-order section's peak is its DC gain), from a sweep
*                 of {{AC_PPD}} points per decade from 1 kHz to 2.5 x the
*                 expected frequency (read between 0.4 and 2.5 x)
*   fc_err_<k>    f3db_hz_<k> against {{F3DB_OVER_FC}} x the setting over
*                 {{RC_SCALE}} (the kit's RC of the table's unit at this
*                 corner over tt, 27 C): the table's convention, apart from
*                 the RC spread lab 5 tunes out
*   fc_err        the largest magnitude of the twelve, signed (the row)
*   gain_db_<k>   the 1 kHz gain (0 dB by design: Rin = R)
* Op point: a nodeset on the output ports and, where the outputs' mean lands
* more than {{OP_CM_BAND}} V (or an output 0.3 V) from vcmref, a second run
* with the DC helper on the outputs (benches/README.md, "The operating
* point"); a state latched all the same gives no figure.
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
let latched = 0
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
  if k = 0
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
    let fexp = {{F3DB_OVER_FC}} * s * {{FC_STEP}} / {{RC_SCALE}}
    let fhi = 2.5 * fexp
    set fhis = "$&fhi"
    ac dec {{AC_PPD}} 1k $fhis
    let g = db(v(outp) - v(outn))
    let g0 = -1e30
    meas ac g0 find g at=1k
    let lvl = g0 - 3.0103
    let f3 = -1
    meas ac f3 when g=lvl fall=last
    echo "@@ gain_db_$&s=$&g0"
    if f3 > 0.4 * fexp and g0 > -1e29
      let ferr = f3 / fexp - 1
      echo "@@ f3db_hz_$&s=$&f3"
      echo "@@ fc_err_$&s=$&ferr"
      if abs(ferr) > abs(worst)
        let worst = ferr
      end
      let nok = nok + 1
    else
      echo "@@! setting $&s (code $&code): the gain does not fall 3 dB under its 1 kHz level between 0.4 and 2.5 times the expected cut-off"
    end
  end
  destroy all
  let k = k + 1
end
if nok = 12
  echo "@@ fc_err=$&worst"
end
.endc
.end
