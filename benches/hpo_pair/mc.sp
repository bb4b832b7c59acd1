* hpo_pair bench mc: local-mismatch Monte Carlo of the ratio R_A / R_B - 1
* in one ngspice process (the kit's _mm section, every resistor body's and
* head's draw keyed to its device: benches/README.md, "The mismatch Monte
* Carlo"), by res.sp's op point. Fixed seed.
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
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  op
  let d = ((v(a1) - v(a2))/i(va1))/((v(b1) - v(b2))/i(vb1)) - 1
  echo "@@ draw.ratio_err.$&k=$&d"
  destroy
  let k = k + 1
end
.endc
.end
