* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench linearity: the third harmonic at 0 dB gain (code
* 0), one tone of {{HD_VPPD}} V peak-to-peak differential at {{HD_F}} Hz
* on the inputs around {{VCM}}, {{CLOAD}} on each output. A transient of
* {{HD_SETTLE}} + {{HD_PERIODS}} periods, {{HD_PTS}} points a period (the
* largest time step), at the table's level and again at half of it; the last {{HD_PERIODS}} periods linearized onto that
* grid and their Fourier coefficients at the tone and at three times it
* taken by the trapezoidal rule (exact for a periodic signal on a uniform
* grid: no window, no leakage).
* Prints:
*   hd3_vg_dbc     20 log10 of the differential output's amplitude at 3 f
*                  over its amplitude at f
*   hd1_v          the differential output's amplitude at f, V
*   hd3_vg_2l_dbc  the second method, a two-level intercept: the same
*                  transient at half the amplitude, its HD3 + 20 log10(4)
*                  (a third-order product grows 3 dB for the tone's 1,
*                  HD3 2 dB a dB), the table's level's HD3 if the cubic
*                  term rules (the cross-check hd3_vg_2level)
* Op point: a nodeset on the outputs, the DC helper's second run where the
* outputs land latched (the transient's op point has the helper, ramped
* out over the first period, its waveform never does); ngspice's own path
* to it (Newton first: with `noopiter` the transient's op point failed at
* ff for the output placement). reltol 1e-5: at the default 1e-3 the same
* DUT's HD3 at ss read -96.6 and -92.3 dBc on two time grids.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option klu reltol=1e-5
.param ahd = {{HD_VPPD}} / 4
.param thelp = 1 / {{HD_F}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
* the tone's amplitude on each input, V (a source the control block alters)
Vamp amp 0 {ahd}
Bip inp 0 V = {{VCM}} + v(amp) * sin(2 * pi * {{HD_F}} * time)
Bin inn 0 V = {{VCM}} - v(amp) * sin(2 * pi * {{HD_F}} * time)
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
{{HELPER}}Ven hen 0 pwl(0 1 {thelp} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
op
let ep = abs(v(outp) - v(vcmref))
let en = abs(v(outn) - v(vcmref))
let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
if ep > 0.3 or en > 0.3 or ec > {{OP_CM_BAND}}
  let vpo = v(outp)
  let vno = v(outn)
  echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
  destroy all
  let per = 1 / {{HD_F}}
  let dt = per / {{HD_PTS}}
  let t0 = {{HD_SETTLE}} * per
  let t1 = ({{HD_SETTLE}} + {{HD_PERIODS}}) * per
  set dts = "$&dt"
  set t0s = "$&t0"
  set t1s = "$&t1"
  let amp0 = {{HD_VPPD}} / 4
  let ok = 1
  let hfull = 0
  let hhalf = 0
  let h1full = 0
  let j = 0
  dowhile j < 2
    let av = amp0 / (1 + j)
    alter vamp dc = $&av
    tran $dts $t1s $t0s $dts
    linearize v(outp) v(outn)
    let vod = v(outp) - v(outn)
    let w = 2 * pi * {{HD_F}}
    let nn = length(vod) - 1
    let a1v = vod * cos(w * time)
    let b1v = vod * sin(w * time)
    let a3v = vod * cos(3 * w * time)
    let b3v = vod * sin(3 * w * time)
    $ the trapezoidal rule: every point once, the two ends half
    let a1 = (mean(a1v) * (nn + 1) - 0.5 * (a1v[0] + a1v[nn])) * 2 / nn
    let b1 = (mean(b1v) * (nn + 1) - 0.5 * (b1v[0] + b1v[nn])) * 2 / nn
    let a3 = (mean(a3v) * (nn + 1) - 0.5 * (a3v[0] + a3v[nn])) * 2 / nn
    let b3 = (mean(b3v) * (nn + 1) - 0.5 * (b3v[0] + b3v[nn])) * 2 / nn
    let hx = 0
    let h1x = sqrt(a1^2 + b1^2)
    if nn < {{HD_PERIODS}} * {{HD_PTS}} or h1x < 1e-6
      let ok = 0
    else
      let hx = db(sqrt(a3^2 + b3^2) / h1x)
    end
    if j = 0
      let hfull = hx
      let h1full = sqrt(a1^2 + b1^2)
    else
      let hhalf = hx
    end
    destroy all
    let j = j + 1
  end
  let h2l = hhalf + 12.0412
  if ok = 1
    echo "@@ hd1_v=$&h1full"
    echo "@@ hd3_vg_dbc=$&hfull"
    echo "@@ hd3_vg_2l_dbc=$&h2l"
  else
    echo "@@! the transient gave too few points or no tone at the outputs: no HD3"
  end
end
.endc
.end
