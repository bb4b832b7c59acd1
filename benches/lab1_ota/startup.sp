* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench startup: the plain connection (unity feedback, crossed:
* outp to inn and cmsp, outn to inp and cmsn), NO nodeset, every node from
* 0 V (`uic`: the dc values are not used). vdd and the bias current ramp
* from 0 to their values in 1 us
* and are then held; vcmref sits at VOCM throughout. At the end (10 us):
*   startup_vocm_err_v = (v(outp)+v(outn))/2 - v(vcmref)
*   startup_vod_v      = v(outp) - v(outn)
* and an @@! error if the amplifier has not come up (an output more than
* 0.3 V from vcmref: latched or all off); a circuit that came up with a
* larger common-mode error than the row allows fails the row by its figure.
* No DC helper here: this bench alone judges the plain connection.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 dc {{VDD}} pwl(0 0 1u {{VDD}})
Vss vss 0 0
Ib vdd ibias pwl(0 0 1u {{IBIAS}})
Vref vcmref 0 {{VOCM}}
Vfp outp inn 0
Vfn outn inp 0
Vsp outp cmsp 0
Vsn outn cmsn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
tran 2n 10u 0 10n uic
meas tran vp find v(outp) at=9.99u
meas tran vn find v(outn) at=9.99u
meas tran vr find v(vcmref) at=9.99u
let verr = (vp + vn)/2 - vr
let vod = vp - vn
echo "@@ startup_vocm_err_v=$&verr"
echo "@@ startup_vod_v=$&vod"
let lp = abs(vp - vr)
let ln2 = abs(vn - vr)
if lp > 0.3 or ln2 > 0.3
  echo "@@! did not start up: outputs at $&vp and $&vn V (latched or all off)"
else
  echo "startup: came up, outputs at $&vp and $&vn V"
end
.endc
.end
