* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench regen: the comparator's decision time at the table's
* overdrive by a second method, no decision at that overdrive: the
* comparator bench's comparisons (a preset, then the test; vcap floating
* on the array at code {{CMP_CODE}}) at 3 and 10 times {{OVERDRIVE}} V,
* rising and falling, and the latch's law, t = t0 + tau ln(1 / vin), taken
* down to the overdrive: t(od) = t(3 od) + (t(3 od) - t(10 od)) ln 3 /
* ln (10 / 3), each side apart:
*   delay_est_s   the larger of the rise's and the fall's
* A comparison not resolved within half a clock period gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vr vref 0 {{VREF}}
Vs0 s0 0 0
Vs1 s1 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
.param tr={{T_EDGE}} w2={{PERIOD}}/2 vh={{VDD}} g={2*{{PERIOD}}}
* the preset P: s2 up at 20 ns, clk down at 25 ns, both back half a period
* (w2) later; the test T: s2 up two periods after that (g, the reset and
* the charge of the loop: the reference input's hold capacitor, refreshed
* then through its small switch, settles from the preset's kickback as in
* the loop), clk down 5 ns after, held low w2 (to the end)
Vclk clk 0 pwl(0 {vh} 25n {vh} {25n+tr} 0 {25n+w2} 0 {25n+w2+tr} {vh} {30n+w2+g} {vh} {30n+w2+g+tr} 0)
Vs2 s2 0 pwl(0 0 20n 0 {20n+tr} {vh} {25n+w2} {vh} {25n+w2+tr} 0 {25n+w2+g} 0 {25n+w2+g+tr} {vh})
* vcap = vref + vt + vp w(t) (w 1 during the preset, 0 after), set through
* an ideal switch that is open from 1 ns before s2 rises to 1 ns after it
* falls: during a decision the capacitor floats on the array (code
* {{CMP_CODE}}) and takes the comparator's kickback, as in the loop
Vw w 0 pwl(0 1 {35n+w2} 1 {37n+w2} 0)
Vt vt 0 0
Vp vp 0 {{PRESET}}
Bc vsrc 0 v = v(vref) + v(vt) + v(vp) * v(w)
Vctl ctl 0 pwl(0 1 19n 1 19.1n 0 {26n+w2} 0 {26.1n+w2} 1 {24n+w2+g} 1 {24.1n+w2+g} 0)
Sw vcap vsrc ctl 0 swm
.model swm sw(vt=0.5 vh=0 ron=1 roff=1e13)
Ccmp cmp 0 {{CMP_LOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
$ vectors made before any analysis live in the constants plot, seen from
$ every later plot (a tran plot is destroyed after each comparison)
let w2 = {{PERIOD}} / 2
let vtop = 0.9 * {{VDD}}
let vbot = 0.1 * {{VDD}}
let g = 2 * {{PERIOD}}
let tstop = 30e-9 + 2 * w2 + g
let tmax = {{TMAX}}
let ta = 23e-9 + w2 + g
let tend = tstop - 0.5e-9
let te = 30e-9 + w2 + g + {{T_EDGE}} / 2
$ m: cmp after the preset, at the end of the test, the delay (-1: none)
let m = vector(3) * 0 - 1
let x = 0
let sg = -1
let pv = 0
let r = -1
let bad = 0
let lo = 0
let hi = 0
let lov = 0
let hiv = 0
let step = 0
let i = 0
dowhile i < {{SEARCH_BITS}}
  if floor({{CMP_CODE}} / 2^i) % 2 = 1
    alter vt$&i dc = {{VDD}}
  end
  let i = i + 1
end
op
destroy all
let t = vector(4) * 0 - 1
let j = 0
dowhile j < 4
  let x = 3 * {{OVERDRIVE}}
  if j > 1
    let x = 10 * {{OVERDRIVE}}
  end
  let sg = -1
  if j = 1 or j = 3
    let x = -x
    let sg = 1
  end
    alter vt dc = $&x
    let pv = sg * {{PRESET}}
    alter vp dc = $&pv
    tran 0.1n $&tstop 0 $&tmax
    meas tran ca find v(cmp) at=$&ta
    meas tran cb find v(cmp) at=$&tend
    let m[0] = ca
    let m[1] = cb
    let m[2] = -1
    if sg < 0 and ca < vbot and cb > vtop
      meas tran tx when v(cmp)=$&vtop rise=1 from=$&te
      let m[2] = tx - te
    end
    if sg > 0 and ca > vtop and cb < vbot
      meas tran ty when v(cmp)=$&vbot fall=1 from=$&te
      let m[2] = ty - te
    end
    destroy all
    let r = -1
    if m[2] > 0
      let r = 1
      if sg > 0
        let r = 0
      end
    end
    if sg < 0 and m[0] < vbot and m[1] < vbot
      let r = 0.5
    end
    if sg > 0 and m[0] > vtop and m[1] > vtop
      let r = 0.5
    end
    if r < 0
      let q0 = m[0]
      let q1 = m[1]
      echo "@@! regen: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
      let bad = 1
    end
  if r = 0.5
    echo "@@! at $&x V the decision went the other way: the comparator's offset exceeds it"
    let bad = 1
  end
  let t[j] = m[2]
  let j = j + 1
end
if bad = 0 and t[0] > 0 and t[1] > 0 and t[2] > 0 and t[3] > 0
  let k = ln(3) / ln(10 / 3)
  let er = t[0] + (t[0] - t[2]) * k
  let ef = t[1] + (t[1] - t[3]) * k
  let e = er
  if ef > er
    let e = ef
  end
  echo "@@ delay_est_s=$&e"
  echo "@@ delay_est_rise_s=$&er"
  echo "@@ delay_est_fall_s=$&ef"
end
.endc
.end
