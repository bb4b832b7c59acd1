* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench comparator_mc: the comparator's input offset over the
* local-mismatch draws, in one ngspice process (the corner's _mm section,
* every device's draws keyed to it: benches/README.md, "The mismatch Monte
* Carlo"), fixed seed, at tt. Per draw k, the comparator bench's trip
* point (a preset, then the test, each in a window of half a clock period, vcap
* floating on the array at code {{CMP_CODE}}) by bisection over
* +-{{MC_SPAN}} V in {{MC_STEPS}} steps, the bracket's ends each proved by
* a resolved decision:
*   draw.offset_v.<k>   the trip point: vcap - vref where the decision
*                       turns from low to high
* A trip point not bracketed within the span by resolved decisions (a
* decision not resolved within half a clock period, or an offset beyond
* the span) prints an @@! line naming the draw and no figure; the runner
* then gives no statistic of the draws.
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
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  $ the draw's reset puts the deck's own values back: the code again
  let i = 0
  dowhile i < {{SEARCH_BITS}}
    if floor({{CMP_CODE}} / 2^i) % 2 = 1
      alter vt$&i dc = {{VDD}}
    end
    let i = i + 1
  end
  let bad = 0
  let lo = -{{MC_SPAN}}
    let hi = {{MC_SPAN}}
    $ lov, hiv: the bracket's ends proved by a resolved decision
    let lov = 0
    let hiv = 0
    let step = 0
    dowhile step < {{MC_STEPS}}
      let x = (lo + hi) / 2
      let sg = -1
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
      echo "@@! draw $&k: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
      let bad = 1
    end
      if bad = 1
        let step = {{MC_STEPS}}
      end
      if r = 1
        let hi = x
        let hiv = 1
      end
      if r = 0.5
        let lo = x
        let lov = 0
      end
      let step = step + 1
    end
    $ a low the preset low left standing is not proved: the end lo is
    $ tried again after a preset high, where low must take cmp down
    if bad = 0 and lov = 0
      let x = lo
      let sg = 1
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
      echo "@@! draw $&k: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
      let bad = 1
    end
      if r = 0
        let lov = 1
      end
    end
    if bad = 0 and hiv = 0
      let x = hi
      let sg = -1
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
      echo "@@! draw $&k: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
      let bad = 1
    end
      if r = 1
        let hiv = 1
      end
    end
  if bad = 0
    if lov = 1 and hiv = 1
      let vos = (lo + hi) / 2
      echo "@@ draw.offset_v.$&k=$&vos"
    else
      echo "@@! draw $&k: the trip point is not bracketed within +-{{MC_SPAN}} V by resolved decisions"
    end
  end
  let k = k + 1
end
.endc
.end
