* hpo_pair bench res_ac: each resistor's value from a small-signal AC
* current at 1 kHz (far below the pole of its substrate capacitance),
* both ends biased as in res.sp. Independent of res.sp: an AC analysis of
* the linearized circuit, not the DC solution.
* ports: a1 a2 b1 b2 vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Va1 a1 vdd dc 0 ac 1
Vb1 b1 vdd dc 0 ac 1
Va2 a2 0 0
Vb2 b2 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
ac lin 1 1k 1k
let ra = 1/mag(i(va2))
let rb = 1/mag(i(vb2))
echo "@@ r_a_ac_ohm=$&ra"
echo "@@ r_b_ac_ohm=$&rb"
let re = ra/rb - 1
echo "@@ ratio_err_ac=$&re"
.endc
.end
