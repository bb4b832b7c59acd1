* hpo_pair bench res: each resistor's value from an op point: its first
* end at the supply, its second at 0, each through an ammeter, the
* substrate (vss) at 0: R = v / i.
* ports: a1 a2 b1 b2 vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Va1 vdd a1 0
Vb1 vdd b1 0
Va2 a2 0 0
Vb2 b2 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
op
let ra = (v(a1) - v(a2))/i(va1)
let rb = (v(b1) - v(b2))/i(vb1)
echo "@@ r_a_ohm=$&ra"
echo "@@ r_b_ohm=$&rb"
let re = ra/rb - 1
echo "@@ ratio_err=$&re"
.endc
.end
