* mim_pair bench mc: local-mismatch Monte Carlo of the ratio C_A / C_B - 1
* in one ngspice process (the kit's _mm section, every capacitor's draw
* keyed to it: benches/README.md, "The mismatch Monte Carlo"), by cap.sp's
* AC measurement. Fixed seed.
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
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
* both drives at once: a cross coupling from b1 into a2 is the same for
* every draw and cancels in the spread
  ac lin 1 1meg 1meg
  let d = mag(i(va2))/mag(i(vb2)) - 1
  echo "@@ draw.ratio_err.$&k=$&d"
  destroy
  let k = k + 1
end
.endc
.end
