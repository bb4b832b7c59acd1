* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench linearity_dc: the second method for HD3, no
* transient: a two-level intercept from DC op points at 0 dB (code 0).
* The differential output's odd part at the tone's peak A = {{HD_VPPD}}/2
* and at A/2 (each the difference of two op points with the input at +x
* and -x, so that the offset and every even term fall out) gives the
* cubic's two terms: y(A) = a1 A + a3 A^3, y(A/2) = a1 A/2 + a3 A^3/8, so
* a3 A^3 = (y(A) - 2 y(A/2)) / 0.75; a tone of amplitude A through it has
* a third harmonic of a3 A^3 / 4 against a1 A. The static transfer holds
* at {{HD_F}} Hz as far as the distortion is the switches' (resistive);
* the OTA's grows with frequency as its loop gain falls, which this method
* leaves out. Tight tolerances: the difference is 1e-4 of the output.
* The DUT and the output placement (lab4_gain_array_out, as linearity_out)
* side by side. Prints:
*   hd3_vg_dc_dbc    the DUT's 20 log10(|a3 A^3 / 4| / |a1 A|)
*   hd3_out_dc_dbc   the output placement's
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option noopiter gminfactor=1000 klu
.option reltol=1e-7 vntol=1e-12 abstol=1e-16
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 {{VCM}}
Vin inn 0 {{VCM}}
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
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}} v(xoutp)={{VOCM}} v(xoutn)={{VOCM}}
.control
let amp = {{HD_VPPD}} / 2
let y = vector(4)
let z = vector(4)
let lv = vector(4)
let lv[0] = amp
let lv[1] = -amp
let lv[2] = amp / 2
let lv[3] = -amp / 2
let latched = 0
let y0 = 0
let y1 = 0
let y2 = 0
let y3 = 0
let z0 = 0
let z1 = 0
let z2 = 0
let z3 = 0
let m = 0
dowhile m < 4
  let x = lv[m]
  let vp = {{VCM}} + x / 2
  let vm = {{VCM}} - x / 2
  alter vip dc = $&vp
  alter vin dc = $&vm
  op
  let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
  if abs(v(outp) - v(vcmref)) > 0.3 or abs(v(outn) - v(vcmref)) > 0.3 or ec > {{OP_CM_BAND}}
    let latched = 1
  end
  let yy = v(outp) - v(outn)
  let zz = v(xoutp) - v(xoutn)
  if m = 0
    let y0 = yy
    let z0 = zz
  end
  if m = 1
    let y1 = yy
    let z1 = zz
  end
  if m = 2
    let y2 = yy
    let z2 = zz
  end
  if m = 3
    let y3 = yy
    let z3 = zz
  end
  destroy all
  let m = m + 1
end
if latched = 1
  echo "@@! op point latched: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref"
else
  let ya = (y0 - y1) / 2
  let yh = (y2 - y3) / 2
  let c3 = (ya - 2 * yh) / 0.75
  let c1 = ya - c3
  let hvg = db(abs(c3 / 4) / abs(c1))
  echo "@@ hd3_vg_dc_dbc=$&hvg"
  let za = (z0 - z1) / 2
  let zh = (z2 - z3) / 2
  let d3 = (za - 2 * zh) / 0.75
  let d1 = za - d3
  let hout = db(abs(d3 / 4) / abs(d1))
  echo "@@ hd3_out_dc_dbc=$&hout"
end
.endc
.end
