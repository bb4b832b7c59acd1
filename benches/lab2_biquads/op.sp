* ports: vdd vss ibias inp inn outp outn vcmref
* lab2_biquads bench op: the op point with both inputs at {{VCM}}. Prints
* the supply current from vdd (the bias branch included: 20 uA from vdd
* into ibias), the output offset v(outp) - v(outn), the output common-mode
* error against vcmref, and the op points of the filter's own MOSFETs (its
* bias mirror). The op point as the ac bench's; latched, no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 {{VCM}}
Vin inn 0 {{VCM}}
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
  let idd = -i(vdd)
  let vos = v(outp) - v(outn)
  let vcerr = (v(outp) + v(outn))/2 - v(vcmref)
  echo "@@ idd_a=$&idd"
  echo "@@ offset_out_v=$&vos"
  echo "@@ vocm_err_v=$&vcerr"
{{OPS}}
end
.endc
.end
