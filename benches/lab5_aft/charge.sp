* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench charge: the flip point without the comparator. The
* capacitor emptied (s0, one period) and charged (s1, one period) at code
* 0 and at code 63; vcap read half a period after the charge (s2 low).
* The array is C(code) = C(0) + code x C(LSB), so 1 / vcap is linear in
* the code (eq. 9: vcap = I2 T / C), and vcap meets vref at
*   flip_point = 63 (1/vref - 1/vcap(0)) / (1/vcap(63) - 1/vcap(0))
*   vcap_0_v, vcap_63_v  the two charges
* (against the flip bench's decisions: a second method, no comparator).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vr vref 0 {{VREF}}
.param per={{PERIOD}} tr={{T_EDGE}} vh={{VDD}}
Vclk clk 0 pulse(0 {vh} 0 {tr} {tr} {per/2-tr} {per})
Vs0 s0 0 pwl(0 {vh} {per} {vh} {per+tr} 0)
Vs1 s1 0 pwl(0 0 {per} 0 {per+tr} {vh} {2*per} {vh} {2*per+tr} 0)
Vs2 s2 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Ccmp cmp 0 {{CMP_LOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
let per = {{PERIOD}}
let tstop = 2.5 * per
let tmax = {{TMAX}}
let v = vector(2) * 0 - 1
tran 1n $&tstop 0 $&tmax
meas tran va find v(vcap) at=$&tstop
let v[0] = va
destroy all
let i = 0
dowhile i < {{SEARCH_BITS}}
  alter vt$&i dc = {{VDD}}
  let i = i + 1
end
tran 1n $&tstop 0 $&tmax
meas tran vb find v(vcap) at=$&tstop
let v[1] = vb
destroy all
let v0 = v[0]
let v63 = v[1]
if v0 > 0 and v63 > 0 and v0 > v63
  let fp = 63 * (1/{{VREF}} - 1/v0) / (1/v63 - 1/v0)
  echo "@@ vcap_0_v=$&v0"
  echo "@@ vcap_63_v=$&v63"
  echo "@@ flip_point=$&fp"
else
  echo "@@! the charge at code 0 ($&v0 V) is not above the charge at code 63 ($&v63 V)"
end
.endc
.end
