* ports: vdd vss ibias inp inn outp outn vcmref
* lab2_biquads bench ac: the filter's differential response, inputs driven
* by ac +0.5 and -0.5 (Vid = 1) around {{VCM}}, {{CLOAD}} on each output.
* Prints, from one AC sweep ({{AC_PPD}} points per decade, 100 Hz to 100 MHz):
*   dc_gain_err_db  gain at 100 Hz against 0 dB (signed; the row grades |x|)
*   ripple_db       max - min of the gain from 100 Hz to the ripple edge,
*                   {{FC}} over {{RC_SCALE}} (below): the corner's own edge
*   f3db_hz         where the gain falls {{F3DB_LEVEL_DB}} dB from its 100 Hz
*                   level (3 dB under the prototype's peak), the last crossing
*   fc_err          f3db_hz against {{F3DB_OVER_FC}} x {{FC}} scaled to the
*                   corner's own RC product (over {{RC_SCALE}}, the kit's RC of
*                   the table's unit at this corner over tt, 27 C): the
*                   filter's error apart from the RC spread lab 5 tunes out
*   fc_raw_err      f3db_hz against {{F3DB_OVER_FC}} x {{FC}} itself: the RC
*                   spread and the circuit together
*   atten_db        gain at 100 Hz less the gain at {{STOP_MULT}} x {{FC}},
*                   that frequency scaled to the corner's RC product as fc_err
*   atten_raw_db    the same at {{STOP_MULT}} x {{FC}} itself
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
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
op
let lchp = abs(v(outp) - v(vcmref))
let lchn = abs(v(outn) - v(vcmref))
let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  let vpo = v(outp)
  let vno = v(outn)
  echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
  ac dec {{AC_PPD}} 100 100meg
  let g = db(v(outp) - v(outn))
* the response for the datasheet's plot (crates/flow/src/figures.rs)
  set wr_singlescale
  set wr_vecnames
  wrdata ac.dat g
  meas ac g0 find g at=100
  let fedge = {{FC}} / {{RC_SCALE}}
  meas ac gmax max g from=100 to=$&fedge
  meas ac gmin min g from=100 to=$&fedge
  let lvl = g0 + {{F3DB_LEVEL_DB}}
  meas ac f3 when g=lvl fall=last
  let fstop = {{STOP_MULT}} * {{FC}} / {{RC_SCALE}}
  meas ac gstop find g at=$&fstop
  meas ac gstopraw find g at={{STOP_MULT}}*{{FC}}
  let rip = gmax - gmin
  let fexp = {{F3DB_OVER_FC}} * {{FC}} / {{RC_SCALE}}
  let ferr = f3 / fexp - 1
  let frawerr = f3 / ({{F3DB_OVER_FC}} * {{FC}}) - 1
  let att = g0 - gstop
  let attraw = g0 - gstopraw
  let rcs = {{RC_SCALE}}
  echo "@@ dc_gain_err_db=$&g0"
  echo "@@ ripple_db=$&rip"
  echo "@@ f3db_hz=$&f3"
  echo "@@ fc_err=$&ferr"
  echo "@@ fc_raw_err=$&frawerr"
  echo "@@ atten_db=$&att"
  echo "@@ atten_raw_db=$&attraw"
  echo "@@ rc_scale=$&rcs"
end
.endc
.end
