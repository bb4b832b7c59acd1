* mim_pair bench cap_tran: each capacitor's value from its charge, in the
* time domain: a 1 V ramp over 1 us on the top plate (from the supply up),
* the bottom plate at 0 through an ammeter; C = the average current over
* the ramp's middle half divided by the slope. Independent of cap.sp: no
* AC analysis, no frequency.
* ports: a1 a2 b1 b2 vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Va1 a1 vdd pwl(0 0 0.5u 0 1.5u 1 2u 1)
Vb1 b1 vdd pwl(0 0 0.5u 0 1.5u 1 2u 1)
Va2 a2 0 0
Vb2 b2 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
tran 5n 2u
* slope 1 V/us; current into the bottom plate flows out of a2's ammeter
meas tran ia avg i(va2) from=0.75u to=1.25u
meas tran ib avg i(vb2) from=0.75u to=1.25u
let ca = abs(ia)/1e6
let cb = abs(ib)/1e6
echo "@@ c_a_tran_f=$&ca"
echo "@@ c_b_tran_f=$&cb"
let re = ca/cb - 1
echo "@@ ratio_err_tran=$&re"
.endc
.end
