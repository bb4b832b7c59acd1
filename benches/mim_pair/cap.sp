* mim_pair bench cap: each capacitor's value by AC at 1 MHz. The top plate
* (a1, b1) sits at the supply with a 1 V AC drive on it; every other port
* is at AC ground, the bottom plate through an ammeter: C = |i| / (2 pi f)
* is the capacitance between that capacitor's two nets alone (what couples
* them to anything else goes to ground, not through the ammeter).
* ports: a1 a2 b1 b2 vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Va1 a1 vdd dc 0 ac 1
Vb1 b1 vdd dc 0 ac 0
Va2 a2 0 0
Vb2 b2 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
ac lin 1 1meg 1meg
let ca = mag(i(va2))/(2*pi*1e6)
alter va1 acmag=0
alter vb1 acmag=1
ac lin 1 1meg 1meg
let cb = mag(i(vb2))/(2*pi*1e6)
* each analysis writes its own plot: read A's from the first
let ca = ac1.ca
echo "@@ c_a_f=$&ca"
echo "@@ c_b_f=$&cb"
let re = ca/cb - 1
echo "@@ ratio_err=$&re"
.endc
.end
