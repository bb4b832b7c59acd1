* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench startup: the plain connection (unity feedback, crossed:
* outp to inn and cmsp, outn to inp and cmsn), NO nodeset, every node from
* 0 V (`uic`: the dc values are not used). vdd and the bias current ramp
* from 0 to their values in 1 us
* and are then held; vcmref sits at VOCM throughout. At the end (10 us):
*   startup_vocm_err_v = (v(outp)+v(outn))/2 - v(vcmref)
*   startup_vod_v      = v(outp) - v(outn)
* and an @@! error if the amplifier has not come up (|vocm error| > 50 mV
* or |vod| > 20 mV: latched or all-off).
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
if abs(verr) > 0.05 or abs(vod) > 0.02
  echo "@@! did not start up: outputs at $&vp and $&vn V"
end
.endc
.end
