* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench noise: differential input-referred noise at 1 MHz, open loop
* for AC with the op point of unity feedback (the DC loop of ac_ol.sp: Ed,
* Lfb, Cfb, Efp, Efn; all noiseless). One source Vid (ac 1) drives the two
* inputs by +-1/2 through noiseless E sources, so the input-referred noise
* is that of Vid: noise of v(outp,outn) / |Vod/Vid|. Sense ports tied to the
* outputs. `meas` does not work on noise plots in ngspice 45, so the
* figures index the spectrum (10 points a decade from 1 kHz to 100 MHz, the
* datasheet's plot of it written as noise.dat) at 10 kHz, 100 kHz and
* 1 MHz (points 10, 20 and 30).
*   noise_in_v_rthz: total at 1 MHz.
*   noise_flicker_in_v_rthz: the flicker (1overf) part at 1 MHz, from the
*     three points with S(f) = S_white + K/f^ef:
*     d1 = S(10k)-S(100k), d2 = S(100k)-S(1M), flicker(1M) = d2^2/(d1-d2),
*     ef = log10(d1/d2) (also printed, noise_flicker_ef). A bench does not
*     know the student's device names, so it cannot sum the per-device
*     `.1overf` sub-items; on the reference design this estimate matched
*     that sum within 0.3 % (7.79 against 7.81 nV/rtHz, tt).
*   noise_thermal_in_v_rthz = sqrt(total^2 - flicker^2), for the baseband LPF paper's eq. 8 (section 4).
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcm 0 {{VCM}}
Ed dd 0 outp outn 1
Lfb dd ddf 1e9
Cfb ddf 0 1
Efp inpb vcm ddf 0 -0.5
Efn innb vcm ddf 0 0.5
Vid vid 0 dc 0 ac 1
Eap inp inpb vid 0 0.5
Ean inn innb vid 0 -0.5
Vsp outp cmsp 0
Vsn outn cmsn 0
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
noise v(outp,outn) vid dec 10 1e3 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
let s0 = inoise_spectrum[10]^2
let s1 = inoise_spectrum[20]^2
let s2 = inoise_spectrum[30]^2
let tot = inoise_spectrum[30]
let d1 = s0 - s1
let d2 = s1 - s2
echo "@@ noise_in_v_rthz=$&tot"
if d1 > d2 and d2 > 0
  let fl2 = d2*d2/(d1 - d2)
  let fl = sqrt(fl2)
  let th = sqrt(s2 - fl2)
  let ef = log10(d1/d2)
  echo "@@ noise_flicker_in_v_rthz=$&fl"
  echo "@@ noise_thermal_in_v_rthz=$&th"
  echo "@@ noise_flicker_ef=$&ef"
else
  echo "@@! input noise does not fall as a power of f from 10 kHz to 1 MHz: no flicker split"
end
end
.endc
.end
