* nquad bench mc: local-mismatch Monte Carlo of the pair's offset in one
* ngspice process (the kit's _mm section, every device's threshold draw
* keyed to it: benches/README.md, "The mismatch Monte Carlo"), with
* offset.sp's servo. Fixed seed.
* ports: da db ga gb s vss
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vda vdd da 0
Vdb vdd db 0
Vga ga 0 {{VCM}}
Bgb gb 0 V = {{VCM}} + 1e8*(i(vda) - i(vdb))
Vs s 0 0
Vss vss 0 0
Xdut {{PORTS}} {{SUBCKT}}
.control
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  op
  let d = v(gb) - v(ga)
  echo "@@ draw.offset_v.$&k=$&d"
  destroy
  let k = k + 1
end
.endc
.end
