* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench linearity_dc: the second method for the output
* placement's HD3, no transient: the tone evaluated on the static transfer
* at 0 dB (code 0). The differential output's odd part y(x) = (v_od(+x) -
* v_od(-x)) / 2 (the offset and every even term fall out) at the tone's
* sixteen phases j pi / 8 over a period: by the tone's symmetry four levels
* x = A sin(j pi / 8), j = 1 .. 4, A = {{HD_VPPD}}/2 the differential peak,
* and their negatives (eight op points). The sixteen-point Fourier sums
*   b1 = (y1 sin(pi/8) + y2 sin(pi/4) + y3 sin(3pi/8)) / 2 + y4 / 4
*   b3 = (y1 sin(3pi/8) + y2 sin(3pi/4) + y3 sin(9pi/8)) / 2 - y4 / 4
* are exact for a transfer of odd powers up to the 11th (the 13th aliases
* onto the 3rd). It holds at {{HD_F}} Hz as far as the distortion is
* static (a switch's on-resistance moving with the swing): the output
* placement's (the virtual-ground placement's is the OTA's, whose loop
* gain falls with frequency: linearity's two-level intercept checks that
* one). Tight tolerances: b3 is 1e-4 of b1. The output placement
* (lab4_gain_array_out, as linearity_out) on the bench's sources; the DUT
* on its ports too, its outputs not read (every bench instantiates it).
* Prints:
*   hd3_out_dc_dbc   the output placement's 20 log10(|b3| / |b1|)
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option noopiter gminfactor=1000 klu
.option reltol=1e-6 vntol=1e-12 abstol=1e-16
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
let sn = vector(4)
let sn[0] = 0.38268343236509
let sn[1] = 0.70710678118655
let sn[2] = 0.92387953251129
let sn[3] = 1
let latched = 0
let yy = vector(4)
let zz = vector(4)
let y1 = 0
let y2 = 0
let y3 = 0
let y4 = 0
let z1 = 0
let z2 = 0
let z3 = 0
let z4 = 0
let yplus = 0
let zplus = 0
let m = 0
dowhile m < 8
  let lvl = floor(m / 2)
  let x = amp * sn[lvl] * (1 - 2 * (m - 2 * lvl))
  let vp = {{VCM}} + x / 2
  let vm = {{VCM}} - x / 2
  alter vip dc = $&vp
  alter vin dc = $&vm
  op
  let ecx = abs((v(xoutp) + v(xoutn))/2 - v(vcmref))
  if abs(v(xoutp) - v(vcmref)) > 0.3 or abs(v(xoutn) - v(vcmref)) > 0.3 or ecx > {{OP_CM_BAND}}
    let latched = 1
  end
  if m - 2 * lvl = 0
    let yplus = v(outp) - v(outn)
    let zplus = v(xoutp) - v(xoutn)
  else
    let yo = (yplus - (v(outp) - v(outn))) / 2
    let zo = (zplus - (v(xoutp) - v(xoutn))) / 2
    if lvl = 0
      let y1 = yo
      let z1 = zo
    end
    if lvl = 1
      let y2 = yo
      let z2 = zo
    end
    if lvl = 2
      let y3 = yo
      let z3 = zo
    end
    if lvl = 3
      let y4 = yo
      let z4 = zo
    end
  end
  destroy all
  let m = m + 1
end
if latched = 1
  echo "@@! op point latched: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref"
else
  let s1 = 0.38268343236509
  let s2 = 0.70710678118655
  let s3 = 0.92387953251129
  let c1 = (z1 * s1 + z2 * s2 + z3 * s3) / 2 + z4 / 4
  let c3 = (z1 * s3 + z2 * s2 - z3 * s1) / 2 - z4 / 4
  let hout = db(abs(c3) / abs(c1))
  echo "@@ hd3_out_dc_dbc=$&hout"
end
.endc
.end
