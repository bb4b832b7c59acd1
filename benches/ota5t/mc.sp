* ota5t bench mc: local-mismatch Monte Carlo of the input offset in one
* ngspice process (the kit's _mm section, every device's threshold draw
* keyed to it: benches/README.md, "The mismatch Monte Carlo"), unity
* feedback, inp at vcm. Fixed seed.
* ports: vdd vss ibias inp inn out
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vin inp 0 {{VCM}}
Vfb out inn 0
Cl out 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.control
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  op
  let d = v(out) - v(inp)
  echo "@@ draw.offset_v.$&k=$&d"
  destroy
  let k = k + 1
end
.endc
.end
