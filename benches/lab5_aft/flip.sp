* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench flip: the analog half as the search drives it (clk of
* period {{PERIOD}}, the phases s0, s1, s2 changing on its rising edges,
* labs/lab5/README.md), the code held through each comparison: the code at
* which the decision flips, where R C meets the period (the baseband LPF
* paper's eq. 10). One comparison is one transient of eleven periods,
* every charge one period long and begun from a reset as in the loop:
*   [0, T)    s0: the capacitor empty, the reference input's hold capacitor
*             charged to vref (s2 low)
*   [T, 2T)   s0 and s2 high: the empty capacitor against vref, a preset low
*   [2T, 3T)  s0; [3T, 4T) s1: the charge; [4T, 5T) s2: test A
*   [5T, 6T)  s0, the code 0; [6T, 7T) s1: the smallest capacitor charged
*             past vref; [7T, 8T) s2: a preset high
*   [8T, 9T)  s0, the code back; [9T, 10T) s1; [10T, 11T) s2: test B
* (cmp sampled 1 ns before each phase ends).
* High when A took cmp high and B left it high (past 90 % of the supply);
* low when A left it low and B took it low (under 10 %); anything else is
* a decision not resolved within half a clock period (@@!, no figure).
* Codes 63 and 0 first (the flip must lie between), then bisection:
*   flip_code     the first code whose decision is low
*   flip_mid      flip_code - 0.5 (the middle of the step the flip lies in)
*   flip_point    the fractional code where vcap, interpolated in 1/vcap
*                 between flip_code - 1 and flip_code, meets vref
*   vcap_below_v, vcap_above_v  vcap at the end of the charge at those codes
*   dec_<code>, vcap_<code>     every code the bench ran (full form: all 64)
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vr vref 0 {{VREF}}
.param per={{PERIOD}} tr={{T_EDGE}} vh={{VDD}}
Vclk clk 0 pulse(0 {vh} 0 {tr} {tr} {per/2-tr} {per})
Vs0 s0 0 pwl(0 {vh} {3*per} {vh} {3*per+tr} 0 {5*per} 0 {5*per+tr} {vh} {6*per} {vh} {6*per+tr} 0 {8*per} 0 {8*per+tr} {vh} {9*per} {vh} {9*per+tr} 0)
Vs1 s1 0 pwl(0 0 {3*per} 0 {3*per+tr} {vh} {4*per} {vh} {4*per+tr} 0 {6*per} 0 {6*per+tr} {vh} {7*per} {vh} {7*per+tr} 0 {9*per} 0 {9*per+tr} {vh} {10*per} {vh} {10*per+tr} 0)
Vs2 s2 0 pwl(0 0 {per} 0 {per+tr} {vh} {2*per} {vh} {2*per+tr} 0 {4*per} 0 {4*per+tr} {vh} {5*per} {vh} {5*per+tr} 0 {7*per} 0 {7*per+tr} {vh} {8*per} {vh} {8*per+tr} 0 {10*per} 0 {10*per+tr} {vh})
* the code's bits (k0 .. k5, set by the control block), masked to 0 from
* 5T to 8T (the preset high's charge at code 0)
Vmk mk 0 pwl(0 1 {5*per} 1 {5*per+tr} 0 {8*per} 0 {8*per+tr} 1)
Vt0 k0 0 0
Vt1 k1 0 0
Vt2 k2 0 0
Vt3 k3 0 0
Vt4 k4 0 0
Vt5 k5 0 0
Bt0 t0 0 v = v(k0) * v(mk)
Bt1 t1 0 v = v(k1) * v(mk)
Bt2 t2 0 v = v(k2) * v(mk)
Bt3 t3 0 v = v(k3) * v(mk)
Bt4 t4 0 v = v(k4) * v(mk)
Bt5 t5 0 v = v(k5) * v(mk)
Ccmp cmp 0 {{CMP_LOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
$ vectors made before any analysis live in the constants plot
let per = {{PERIOD}}
let vtop = 0.9 * {{VDD}}
let vbot = 0.1 * {{VDD}}
let tstop = 11 * per
let tmax = {{TMAX}}
let ta0 = 2 * per - 2e-9
let ta1 = 5 * per - 1e-9
let tb0 = 8 * per - 1e-9
let tb1 = 11 * per - 1e-9
let tva = 4.5 * per - 2e-9
let tvb = 10.5 * per - 2e-9
let m = vector(6) * 0 - 1
$ every code's decision (-1: not run) and vcap
let dec = vector(64) * 0 - 1
let vc = vector(64) * 0
let lo = 0
let hi = 63
let code = 63
let d = -1
let bad = 0
let step = 0
let nstep = 2 + {{SEARCH_BITS}}
if {{FULL}} = 1
  let nstep = 64
end
dowhile step < nstep
  if {{FULL}} = 1
    let code = step
  else
    if step = 0
      let code = 63
    end
    if step = 1
      let code = 0
    end
    if step > 1
      let code = floor((lo + hi) / 2)
    end
  end
  let i = 0
  dowhile i < {{SEARCH_BITS}}
    let lv = 0
    if floor(code / 2^i) % 2 = 1
      let lv = {{VDD}}
    end
    alter vt$&i dc = $&lv
    let i = i + 1
  end
  tran 1n $&tstop 0 $&tmax
  meas tran c1a find v(cmp) at=$&ta0
  meas tran c1b find v(cmp) at=$&ta1
  meas tran c2a find v(cmp) at=$&tb0
  meas tran c2b find v(cmp) at=$&tb1
  meas tran va find v(vcap) at=$&tva
  meas tran vb find v(vcap) at=$&tvb
  let m[0] = c1a
  let m[1] = c1b
  let m[2] = c2a
  let m[3] = c2b
  let m[4] = va
  let m[5] = vb
  destroy all
  let d = -1
  if m[0] < vbot and m[2] > vtop
    if m[1] > vtop and m[3] > vtop
      let d = 1
    end
    if m[1] < vbot and m[3] < vbot
      let d = 0
    end
  end
  let dec[code] = d
  let vc[code] = m[4]
  let vx = m[4]
  echo "@@ dec_$&code=$&d"
  echo "@@ vcap_$&code=$&vx"
  let vy = m[5]
  echo "@@ vcapb_$&code=$&vy"
  if d < 0
    let q0 = m[0]
    let q1 = m[1]
    let q2 = m[2]
    let q3 = m[3]
    echo "@@! code $&code: the decision was not resolved within half a clock period (cmp after the preset low and after test A, after the preset high and after test B: $&q0 $&q1 $&q2 $&q3 V)"
    let bad = 1
    let step = nstep
  end
  if {{FULL}} = 0
    if step = 0 and d = 1
      echo "@@! code 63 still reads high: R C lies below the array's range"
      let bad = 1
      let step = nstep
    end
    if step = 1 and d = 0
      echo "@@! code 0 reads low: R C lies above the array's range"
      let bad = 1
      let step = nstep
    end
    if step > 1 and d = 1
      let lo = code
    end
    if step > 1 and d = 0
      let hi = code
    end
    if hi - lo < 2 and step > 1
      let step = nstep
    end
  end
  let step = step + 1
end
if bad = 0
  $ the first low code after the last high one; every code above a low one
  $ low (a full sweep: monotonic)
  let f = -1
  let mono = 1
  let j = 0
  dowhile j < 64
    if dec[j] = 0 and f < 0
      let f = j
    end
    if dec[j] = 1 and f >= 0
      let mono = 0
    end
    let j = j + 1
  end
  if mono = 0
    echo "@@! the decisions are not monotonic in the code"
  else
    if f < 1
      echo "@@! no flip between codes 0 and 63"
    else
      let fb = f - 1
      if dec[fb] = 1
        let va = vc[fb]
        let vb = vc[f]
        let fp = fb + (1/{{VREF}} - 1/va) / (1/vb - 1/va)
        let fm = f - 0.5
        echo "@@ flip_code=$&f"
        echo "@@ flip_mid=$&fm"
        echo "@@ flip_point=$&fp"
        echo "@@ vcap_below_v=$&va"
        echo "@@ vcap_above_v=$&vb"
      else
        echo "@@! the code below the flip was not run"
      end
    end
  end
end
.endc
.end
