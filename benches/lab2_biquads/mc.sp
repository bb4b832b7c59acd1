* ports: vdd vss ibias inp inn outp outn vcmref
* lab2_biquads bench mc: local-mismatch Monte Carlo in one ngspice process
* (the corner's _mm section: every fet's threshold, every res_high_po's
* body and head and every MIM capacitor draw anew at each draw, keyed to
* the device: benches/README.md, "The mismatch Monte Carlo"), fixed seed,
* at tt. Inputs at {{VCM}}, ac +0.5 / -0.5 as the ac bench. Per draw k:
*   draw.offset_out_v.<k>   v(outp) - v(outn) at the op point, no input
*   draw.dc_gain_err_db.<k> gain at 100 Hz against 0 dB
*   draw.ripple_db.<k>      max - min of the gain, 100 Hz to {{FC}} over {{RC_SCALE}}
*   draw.fc_err.<k>         the -3 dB frequency ({{F3DB_LEVEL_DB}} dB under the
*                           100 Hz gain) against {{F3DB_OVER_FC}} x {{FC}}
*                           over {{RC_SCALE}} (1 at tt, 27 C: a draw's RC
*                           mismatch is part of what the row grades)
* ({{MC_AC_PPD}} points per decade, 100 Hz to 20 MHz). A draw whose op point
* lands latched prints an @@! line naming it and no figures, and the runner
* gives no statistic of that Monte Carlo.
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
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  op
  let vos = v(outp) - v(outn)
  let ep = abs(v(outp) - v(vcmref))
  let en = abs(v(outn) - v(vcmref))
  let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
  if ep > 0.3 or en > 0.3 or ec > {{OP_CM_BAND}}
    let vpo = v(outp)
    let vno = v(outn)
    echo "@@! draw $&k: op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
  else
    echo "@@ draw.offset_out_v.$&k=$&vos"
    ac dec {{MC_AC_PPD}} 100 20meg
    let g = db(v(outp) - v(outn))
    meas ac g0 find g at=100
    let fedge = {{FC}} / {{RC_SCALE}}
    meas ac gmax max g from=100 to=$&fedge
    meas ac gmin min g from=100 to=$&fedge
    let lvl = g0 + {{F3DB_LEVEL_DB}}
    meas ac f3 when g=lvl fall=last
    let rip = gmax - gmin
    let ferr = f3 / ({{F3DB_OVER_FC}} * {{FC}} / {{RC_SCALE}}) - 1
    echo "@@ draw.dc_gain_err_db.$&k=$&g0"
    echo "@@ draw.ripple_db.$&k=$&rip"
    echo "@@ draw.fc_err.$&k=$&ferr"
  end
  destroy all
  let k = k + 1
end
.endc
.end
