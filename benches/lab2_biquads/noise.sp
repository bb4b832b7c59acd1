* ports: vdd vss ibias inp inn outp outn vcmref
* lab2_biquads bench noise: ngspice's .noise of the differential output
* v(outp,outn), every device's contribution. One source Vid (ac 1) drives
* the inputs by +-1/2 around {{VCM}} through noiseless E sources; {{CLOAD}}
* on each output (capacitors: noiseless). Two analyses, each with its
* per-device vectors (the noise command's last argument):
*   band   {{NOISE_PPD}} points per decade from {{NTF_FMIN}} to {{NTF_FMAX}}
*          Hz: the paper's eqs. 2 and 3 (crates/filter::noise) against the
*          contributions of Ra2 and of the last op-amp
*   share  {{SHARE_F}} Hz alone: the share of the output noise power from
*          the last op-amp and Ra2, and every contributor ranked
* Each plot is printed whole (`print line all`) between `@@ vectors <label>`
* and `@@ end vectors`; the runner groups the contributions by the flat
* netlist's instance names as the table's [noise] section says
* (crates/sim/src/noise.rs): a bench does not know the student's names.
* Op point: as the ac bench's (a nodeset on the outputs, the DC helper in a
* second run where the first lands latched; the helper is noiseless).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcm 0 {{VCM}}
Vid vid 0 dc 0 ac 1
Eap inp vcm vid 0 0.5
Ean inn vcm vid 0 -0.5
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
  noise v(outp,outn) vid dec {{NOISE_PPD}} {{NTF_FMIN}} {{NTF_FMAX}} 1
  setplot noise1
  echo "@@ vectors band"
  print line all
  echo "@@ end vectors"
  noise v(outp,outn) vid lin 1 {{SHARE_F}} {{SHARE_F}} 1
  setplot noise3
  echo "@@ vectors share"
  print line all
  echo "@@ end vectors"
end
.endc
.end
