* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench op: unity feedback, crossed (outp drives inn and cmsp,
* outn drives inp and cmsn); the inputs' common mode is set by the outputs.
* Prints the supply current from vdd (bias branch included), the systematic
* offset v(outp)-v(outn), the output CM error against vcmref, and every
* MOSFET's op point, at the circuit's intended op point (benches/README.md,
* "The operating point": a nodeset on the output ports; where that lands
* an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from
* vcmref, the runner solves again with the DC helper,
* benches/common/dc_cm_helper.sp). An op point latched all the same gives
* no figure: a latched state's current and device op points are not the
* circuit's.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vfp outp inn 0
Vfn outn inp 0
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
  let idd = -i(vdd)
  let vos = v(outp) - v(outn)
  let vcerr = (v(outp) + v(outn))/2 - v(vcmref)
  echo "@@ idd_a=$&idd"
  echo "@@ offset_sys_v=$&vos"
  echo "@@ vocm_err_v=$&vcerr"
{{OPS}}
end
.endc
.end
