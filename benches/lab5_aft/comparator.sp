* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench comparator: the analog half's comparator through its own
* ports, as the loop uses it: s0 and s1 low, the code {{CMP_CODE}} (the
* array near the flip), each decision a compare phase (s2 high, then clk
* falling). One comparison is one transient of two decisions: a preset P
* (vcap = vref + vt -+ {{PRESET}} V), then the test T (vcap = vref + vt),
* each in a window of half a clock period. vcap is set through an ideal switch
* that opens before s2 rises, so that the capacitor floats on the array
* while the comparator decides (its kickback lands on it as in the loop).
* A test is resolved when it takes cmp across the supply from where the
* preset left it (past 90 % up after a preset low, under 10 % down after a
* preset high); a test that leaves cmp where the preset left it proves
* nothing; cmp between the levels at the end of the window, or a preset
* not taken, is a decision not resolved within half a clock period: the
* bench prints an @@! line and gives no figure (a fail, never a guess).
*   delay_rise_s  clk's falling edge (50 %) to cmp at 90 %, vt = +{{OVERDRIVE}}
*                 after a preset low: it must be resolved high
*   delay_fall_s  to cmp at 10 %, vt = -{{OVERDRIVE}} after a preset high
*   delay_s       the larger of the two
*   offset_v      the trip point: bisection over +-{{OFFSET_SPAN}} V in
*                 {{OFFSET_STEPS}} steps (each after a preset low; a high
*                 proves its side), the bracket's low end then proved by a
*                 resolved low after a preset high; the bracket's middle
*                 (positive: vcap must exceed vref by it)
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
{{OPS}}
destroy all
$ the delays at the overdrive, each a resolved decision
let x = {{OVERDRIVE}}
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
    echo "@@! overdrive: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
    let bad = 1
  end
let dr = m[2]
if r = 0.5
  echo "@@! at +{{OVERDRIVE}} V the decision is low: the comparator's offset exceeds the overdrive"
  let bad = 1
end
let x = -{{OVERDRIVE}}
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
    echo "@@! overdrive: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
    let bad = 1
  end
let df = m[2]
if r = 0.5
  echo "@@! at -{{OVERDRIVE}} V the decision is high: the comparator's offset exceeds the overdrive"
  let bad = 1
end
if bad = 0 and dr > 0 and df > 0
  let d = dr
  if df > dr
    let d = df
  end
  echo "@@ delay_rise_s=$&dr"
  echo "@@ delay_fall_s=$&df"
  echo "@@ delay_s=$&d"
end
let bad = 0
  let lo = -{{OFFSET_SPAN}}
  let hi = {{OFFSET_SPAN}}
  $ lov, hiv: the bracket's ends proved by a resolved decision
  let lov = 0
  let hiv = 0
  let step = 0
  dowhile step < {{OFFSET_STEPS}}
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
    echo "@@! offset: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
    let bad = 1
  end
    if bad = 1
      let step = {{OFFSET_STEPS}}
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
    echo "@@! offset: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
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
    echo "@@! offset: the comparison at vcap = vref + $&x V (preset $&pv V) was not resolved within half a clock period (cmp after the preset $&q0 V, at the end of the test $&q1 V)"
    let bad = 1
  end
    if r = 1
      let hiv = 1
    end
  end
if bad = 0
  if lov = 1 and hiv = 1
    let vos = (lo + hi) / 2
    echo "@@ offset_v=$&vos"
  else
    echo "@@! the trip point is not bracketed within +-{{OFFSET_SPAN}} V by resolved decisions (low end $&lo V proved $&lov, high end $&hi V proved $&hiv)"
  end
end
.endc
.end
