* nquad bench offset: the systematic offset as a servo finds it. ga is held
* at vg; a high-gain source moves gb until B carries A's drain current
* (drains at the supply). Offset = v(gb) - v(ga), signed: positive when B needs
* more gate voltage than A.
* ports: da db ga gb s vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vda vdd da 0
Vdb vdd db 0
Vga ga 0 {{VCM}}
* 1e8 V/A against gm ~ 1e-4 A/V: loop gain 1e4, servo error 1e-4 of the offset
Bgb gb 0 V = {{VCM}} + 1e8*(i(vda) - i(vdb))
Vs s 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
op
let vos = v(gb) - v(ga)
echo "@@ offset_sys_v=$&vos"
.endc
.end
