* nquad bench op: both devices at the same gate (vcm) and drain (the
* supply) voltages, s and vss at 0. Prints each drain current, their
* difference referred to the gate by the mean transconductance (a second
* op with both gates 1 mV up), and every device's op point for the
* Pelgrom estimate.
* Independent of offset.sp: no servo, a first-order (small-signal) model.
* ports: da db ga gb s vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vda vdd da 0
Vdb vdd db 0
Vga ga 0 {{VCM}}
Vgb gb 0 {{VCM}}
Vs s 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
op
let ia = i(vda)
let ib = i(vdb)
echo "@@ id_a=$&ia"
echo "@@ id_b=$&ib"
{{OPS}}
let vg2 = {{VCM}} + 1e-3
alter vga dc=$&vg2
alter vgb dc=$&vg2
op
* the first op's results live in its plot, op1
let gma = (i(vda) - op1.ia)/1e-3
let gmb = (i(vdb) - op1.ib)/1e-3
echo "@@ gm_a=$&gma"
echo "@@ gm_b=$&gmb"
* the gate voltage B lacks to carry A's current, to first order with the
* two devices' mean gm: (ia - ib)/gm
let vos = 2*(op1.ia - op1.ib)/(gma + gmb)
echo "@@ offset_open_v=$&vos"
.endc
.end
