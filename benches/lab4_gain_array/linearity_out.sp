* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench linearity_out: the placements compared: the DUT
* (switches at the virtual ground) and the second reference,
* lab4_gain_array_out (the same string and switches turned round, the
* switches between the taps and the input, transmission gates: the
* committed netlist benches/lab4_gain_array/lab4_gain_array_out.spice,
* crates/cells/src/lab4_gain_array's, held to it by crates/flow/tests/
* lab4.rs), side by side on the same sources, each on its own outputs
* and loads; the third harmonic at 0 dB gain (code
* 0), one tone of {{HD_VPPD}} V peak-to-peak differential at {{HD_F}} Hz
* on the inputs around {{VCM}}, {{CLOAD}} on each output. A transient of
* {{HD_SETTLE}} + {{HD_PERIODS}} periods, {{HD_PTS}} points a period (the
* largest time step); the last {{HD_PERIODS}} periods linearized onto that
* grid and their Fourier coefficients at the tone and at three times it
* taken by the trapezoidal rule (exact for a periodic signal on a uniform
* grid: no window, no leakage).
* Prints:
*   hd3_out_dbc  the output placement's HD3: 20 log10 of its differential
*                output's amplitude at 3 f over its amplitude at f
*   hd3_vg_dbc   the DUT's, the same (the linearity bench's figure)
*   hd3_gain_db  hd3_out_dbc - hd3_vg_dbc: positive where the switches at
*                the virtual ground are the more linear
* Op point: a nodeset on the outputs, the DC helper's second run where the
* outputs land latched (the transient's op point has the helper, ramped
* out over the first period, its waveform never does); ngspice's own path
* to it (Newton first: with `noopiter` the transient's op point failed at
* ff for the output placement). reltol 1e-4: at the default 1e-3 the same
* DUT's HD3 at ss read -96.6 and -92.3 dBc on two time grids; at 1e-5 the
* output placement's op point takes ngspice's transient op (minutes).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option klu reltol=1e-4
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
.include "{{COMMON}}/../lab4_gain_array/lab4_gain_array_out.spice"
Xout vdd vss ibias inp inn xoutp xoutn vcmref g0 g1 g2 g3 g4 g5 g6 lab4_gain_array_out
Cxlp xoutp 0 {{CLOAD}}
Cxln xoutn 0 {{CLOAD}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 pwl(0 1 {thelp} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}} v(xoutp)={{VOCM}} v(xoutn)={{VOCM}}
.control
op
let ep = abs(v(outp) - v(vcmref))
let en = abs(v(outn) - v(vcmref))
let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
let xc = abs((v(xoutp) + v(xoutn))/2 - v(vcmref))
if abs(v(xoutp) - v(vcmref)) > 0.3 or abs(v(xoutn) - v(vcmref)) > 0.3 or xc > {{OP_CM_BAND}}
  echo "@@! the output placement's op point is latched: no comparison"
  let ec = 1
end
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
  tran $dts $t1s $t0s $dts
  linearize v(outp) v(outn) v(xoutp) v(xoutn)
  let w = 2 * pi * {{HD_F}}
  let hvg = 0
  let hout = 0
  let ok = 1
  let j = 0
  dowhile j < 2
    if j = 0
      let vod = v(outp) - v(outn)
    else
      let vod = v(xoutp) - v(xoutn)
    end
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
      let hvg = hx
    else
      let hout = hx
    end
    let j = j + 1
  end
  let hgain = hout - hvg
  if ok = 1
    echo "@@ hd3_vg_dbc=$&hvg"
    echo "@@ hd3_out_dbc=$&hout"
    echo "@@ hd3_gain_db=$&hgain"
  else
    echo "@@! the transient gave too few points or no tone at the outputs: no HD3"
  end
end
.endc
.end
