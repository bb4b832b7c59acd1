* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench slew: a large differential step in unity feedback. The
* inputs are driven through series sources (inn = outp + Vsn, inp = outn +
* Vsp, sense ports tied to the outputs), so the amplifier is a unity
* follower of Vsp - Vsn: the differential output Vod = v(outp)-v(outn) steps
* from -VSTEP/2... here from -0.4 V to +0.4 V at 20 ns and back at 520 ns
* (each output swings +-0.2 V around vcmref). Slew rates are of the
* DIFFERENTIAL output, the mean slope from 20 % to 60 % of each edge (the
* slewing part; the linear tail comes later):
*   slew_rise_vps (Vod rising), slew_fall_vps (Vod falling, as a positive
*   number), slew_vps = the smaller of the two.
* The slew of each output is half of these for a symmetric circuit.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param vst=0.4
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vsp inp outn dc {-vst/2} pulse({-vst/2} {vst/2} 20n 0.1n 0.1n 500n 1000n)
Vsn inn outp dc {vst/2} pulse({vst/2} {-vst/2} 20n 0.1n 0.1n 500n 1000n)
Vcp outp cmsp 0
Vcn outn cmsn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let tstep = 0.1n - 0.08n*{{FULL}}
tran $&tstep 1000n 0 $&tstep
let vod = v(outp) - v(outn)
meas tran vl find vod at=19n
meas tran vh find vod at=515n
meas tran vl2 find vod at=999n
let a20 = vl + 0.2*(vh-vl)
let a60 = vl + 0.6*(vh-vl)
let b20 = vh - 0.2*(vh-vl2)
let b60 = vh - 0.6*(vh-vl2)
meas tran tr20 when vod=$&a20 rise=1
meas tran tr60 when vod=$&a60 rise=1
meas tran tf20 when vod=$&b20 fall=1
meas tran tf60 when vod=$&b60 fall=1
let sr = 0.4*(vh-vl)/(tr60-tr20)
let sf = 0.4*(vh-vl2)/(tf60-tf20)
let smin = sr
if sf < sr
  let smin = sf
end
echo "@@ slew_rise_vps=$&sr"
echo "@@ slew_fall_vps=$&sf"
echo "@@ slew_vps=$&smin"
.endc
.end
