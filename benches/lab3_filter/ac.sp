* ports: vdd vss ibias inp inn outp outn vcmref c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 cb_en
* lab3_filter bench ac: lab 2's filter with lab 3's arrays in place of its
* capacitors, at its lowest and its highest cut-off setting, in one ngspice
* process: each setting's codes ({{CODE1_LO}}, {{CODE2_LO}} at setting
* {{SET_LO}}; {{CODE1_HI}}, {{CODE2_HI}} at setting {{SET_HI}}: biquad 1's
* arrays on c1_0 .. c1_8, biquad 2's on c2_0 .. c2_8) put on the pins by
* `alter` (a bit at {{VDD}} or 0 V), cb_en at {{VDD}} (the bypass switches
* on, as the filter runs), then lab 2's ac bench (benches/lab2_biquads/
* ac.sp) at the setting's cut-off fc = k x {{FC_STEP}}: inputs ac +0.5 and
* -0.5 (Vid = 1) around {{VCM}}, {{CLOAD}} on each output, {{AC_PPD}}
* points per decade from 100 Hz to 30 fc. For s = lo, hi it prints:
*   dc_gain_err_db_<s>  gain at 100 Hz against 0 dB
*   ripple_db_<s>       max - min of the gain from 100 Hz to fc over {{RC_SCALE}}
*   f3db_hz_<s>         where the gain falls {{F3DB_LEVEL_DB}} dB from its
*                       100 Hz level, the last crossing
*   fc_err_<s>          f3db_hz_<s> against {{F3DB_OVER_FC}} x fc over
*                       {{RC_SCALE}} (the corner's RC product: lab 5 tunes it)
*   atten_db_<s>        the gain at 100 Hz less that at {{STOP_MULT}} x fc over
*                       {{RC_SCALE}}
* Op point: as lab 2's (a nodeset on the outputs, the DC helper where the
* outputs' mean lands more than {{OP_CM_BAND}} V from vcmref).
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
Vc1_0 c1_0 0 0
Vc1_1 c1_1 0 0
Vc1_2 c1_2 0 0
Vc1_3 c1_3 0 0
Vc1_4 c1_4 0 0
Vc1_5 c1_5 0 0
Vc1_6 c1_6 0 0
Vc1_7 c1_7 0 0
Vc1_8 c1_8 0 0
Vc2_0 c2_0 0 0
Vc2_1 c2_1 0 0
Vc2_2 c2_2 0 0
Vc2_3 c2_3 0 0
Vc2_4 c2_4 0 0
Vc2_5 c2_5 0 0
Vc2_6 c2_6 0 0
Vc2_7 c2_7 0 0
Vc2_8 c2_8 0 0
Vcb cb_en 0 {{VDD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let c1 = vector(2)
let c2 = vector(2)
let kset = vector(2)
let c1[0] = {{CODE1_LO}}
let c2[0] = {{CODE2_LO}}
let kset[0] = {{SET_LO}}
let c1[1] = {{CODE1_HI}}
let c2[1] = {{CODE2_HI}}
let kset[1] = {{SET_HI}}
let latched = 0
let q = 0
dowhile q < 2
  if q = 0
    set sn = "lo"
  else
    set sn = "hi"
  end
  let ca = c1[q]
  let cb = c2[q]
  let i = 0
  dowhile i < 9
    let la = (floor(ca / 2^i) - 2 * floor(ca / 2^(i+1))) * {{VDD}}
    let lb = (floor(cb / 2^i) - 2 * floor(cb / 2^(i+1))) * {{VDD}}
    alter vc1_$&i dc = $&la
    alter vc2_$&i dc = $&lb
    let i = i + 1
  end
  if q = 0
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
    let fc = kset[q] * {{FC_STEP}}
    let fhi = 30 * fc
    set fhis = "$&fhi"
    ac dec {{AC_PPD}} 100 $fhis
    let g = db(v(outp) - v(outn))
    meas ac g0 find g at=100
    let fedge = fc / {{RC_SCALE}}
    meas ac gmax max g from=100 to=$&fedge
    meas ac gmin min g from=100 to=$&fedge
    let lvl = g0 + {{F3DB_LEVEL_DB}}
    meas ac f3 when g=lvl fall=last
    let fstop = {{STOP_MULT}} * fc / {{RC_SCALE}}
    meas ac gstop find g at=$&fstop
    let rip = gmax - gmin
    let fexp = {{F3DB_OVER_FC}} * fc / {{RC_SCALE}}
    let ferr = f3 / fexp - 1
    let att = g0 - gstop
    echo "@@ dc_gain_err_db_{$sn}=$&g0"
    echo "@@ ripple_db_{$sn}=$&rip"
    echo "@@ f3db_hz_{$sn}=$&f3"
    echo "@@ fc_err_{$sn}=$&ferr"
    echo "@@ atten_db_{$sn}=$&att"
    destroy all
  end
  let q = q + 1
end
.endc
.end
