* ports: vdd vss ibias inp inn outp outn vcmref
* lab2_biquads bench tran: the response from a transient, no AC analysis,
* for the cross-checks of the ac bench. The differential input is a DC
* step of {{TRAN_VDC}} V (applied before the transient's op point) plus
* twelve tones of {{TRAN_VTONE}} V each on a 0.1 MHz grid, every frequency
* (and time) scaled by the corner's RC product ({{RC_SCALE}}, as the ac
* bench's edges): 1.4, 2.5, 3.3, 3.4, 3.5, 3.6 MHz (the passband's valley
* and peaks), 4.0 to 4.8 MHz in 0.2 MHz steps (around the -3 dB
* frequency) and 7.2 MHz (2 fc). The filter is linear at these levels
* (0.12 V peak against the 0.8 V the baseband LPF paper's filter takes, section 1), so each tone
* is its own response. After 3 us of settling (the high-Q section's
* envelope, Q / (pi f0), is 0.17 us) each tone's amplitude is its
* correlation with sin and cos over 10 us, a whole number of periods of
* every tone (both times {{RC_SCALE}}). Prints:
*   dc_gain_tran_db   (mean of the output over the window - the offset with
*                     no input, from an op point first) over {{TRAN_VDC}}
*   ripple_tran_db    the largest minus the smallest of the DC gain and the
*                     passband tones
*   f3db_tran_hz      where the tones around 4.4 MHz cross the DC gain plus
*                     {{F3DB_LEVEL_DB}} dB (linear in dB between neighbours)
*   atten_tran_db     the DC gain less the 2 fc tone's gain
* Op point as the ac bench (nodeset on the outputs; the DC helper, where
* needed, only in the transient's own op point: pwl to 0 by 1 us, the
* waveform's window starts at 3 us).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm cm 0 {{VCM}}
Vdc vdc 0 0
Btone vtone 0 v = {{TRAN_VTONE}}*(sin(2*pi*1.4e6*time/{{RC_SCALE}}) + sin(2*pi*2.5e6*time/{{RC_SCALE}}) + sin(2*pi*3.3e6*time/{{RC_SCALE}}) + sin(2*pi*3.4e6*time/{{RC_SCALE}}) + sin(2*pi*3.5e6*time/{{RC_SCALE}}) + sin(2*pi*3.6e6*time/{{RC_SCALE}}) + sin(2*pi*4.0e6*time/{{RC_SCALE}}) + sin(2*pi*4.2e6*time/{{RC_SCALE}}) + sin(2*pi*4.4e6*time/{{RC_SCALE}}) + sin(2*pi*4.6e6*time/{{RC_SCALE}}) + sin(2*pi*4.8e6*time/{{RC_SCALE}}) + sin(2*pi*7.2e6*time/{{RC_SCALE}}))
Bd vd 0 v = v(vdc) + v(vtone)
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 pwl(0 1 1u 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
op
let vos0 = v(outp) - v(outn)
let lchp = abs(v(outp) - v(vcmref))
let lchn = abs(v(outn) - v(vcmref))
let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  let vpo = v(outp)
  let vno = v(outn)
  echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
  alter vdc dc={{TRAN_VDC}}
  let t0 = 3e-6 * {{RC_SCALE}}
  let t1 = 13e-6 * {{RC_SCALE}}
  $ the window's ends as strings: a vector of the op plot is gone in the tran plot
  set t0s = "$&t0"
  set t1s = "$&t1"
  tran {{TRAN_STEP}} $t1s $t0s {{TRAN_STEP}}
  let tw = $t1s - $t0s
  let vod = v(outp) - v(outn)
  meas tran sod integ vod from=$t0s to=$t1s
  let gdc = (sod / tw - op1.vos0) / {{TRAN_VDC}}
  let gdcdb = 20*log10(abs(gdc))
  let freqs = vector(12)
  compose freqs values 1.4e6 2.5e6 3.3e6 3.4e6 3.5e6 3.6e6 4.0e6 4.2e6 4.4e6 4.6e6 4.8e6 7.2e6
  let freqs = freqs / {{RC_SCALE}}
  let gains = vector(12)
  let k = 0
  dowhile k < 12
    let f = freqs[k]
    let ys = vod * sin(2*pi*f*time)
    let yc = vod * cos(2*pi*f*time)
    meas tran msin integ ys from=$t0s to=$t1s
    meas tran mcos integ yc from=$t0s to=$t1s
    let amp = 2/tw * sqrt(msin*msin + mcos*mcos)
    let gains[k] = 20*log10(amp / {{TRAN_VTONE}})
    let k = k + 1
  end
  let hi = gdcdb
  let lo = gdcdb
  let k = 0
  dowhile k < 6
    if gains[k] > hi
      let hi = gains[k]
    end
    if gains[k] < lo
      let lo = gains[k]
    end
    let k = k + 1
  end
  let rip = hi - lo
  let lvl = gdcdb + {{F3DB_LEVEL_DB}}
  let f3 = 0
  let k = 6
  dowhile k < 10
    let ga = gains[k]
    let gb = gains[k+1]
    if ga >= lvl and gb < lvl
      let f3 = freqs[k] + (freqs[k+1] - freqs[k]) * (ga - lvl) / (ga - gb)
    end
    let k = k + 1
  end
  let att = gdcdb - gains[11]
  echo "@@ dc_gain_tran_db=$&gdcdb"
  echo "@@ ripple_tran_db=$&rip"
  if f3 > 0
    echo "@@ f3db_tran_hz=$&f3"
  else
    echo "@@! the -3 dB level is not crossed between the 4.0 and 4.8 MHz tones (over the RC scale)"
  end
  echo "@@ atten_tran_db=$&att"
end
.endc
.end
