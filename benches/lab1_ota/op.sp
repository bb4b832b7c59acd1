* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench op: unity feedback, crossed (outp drives inn and cmsp,
* outn drives inp and cmsn); the inputs' common mode is set by the outputs.
* Prints the supply current from vdd (bias branch included), the systematic
* offset v(outp)-v(outn), the output CM error against vcmref, and every
* MOSFET's op point. A nodeset on the output ports only (start-up help);
* an op point with an output more than 0.3 V from vcmref is reported latched.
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
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
op
let idd = -i(vdd)
let vos = v(outp) - v(outn)
let vcerr = (v(outp) + v(outn))/2 - v(vcmref)
let ep = abs(v(outp) - v(vcmref))
let en = abs(v(outn) - v(vcmref))
echo "@@ idd_a=$&idd"
if ep > 0.3 or en > 0.3
  echo "@@! op point latched: an output is more than 0.3 V from vcmref"
else
  echo "@@ offset_sys_v=$&vos"
  echo "@@ vocm_err_v=$&vcerr"
end
{{OPS}}
.endc
.end
