* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench ramp: the comparator's trip point by a second method, no
* bisection: one transient of a staircase of decisions, each a compare
* phase as in the loop (s2 low for a microsecond while the bench sets
* vcap through an ideal switch and the reference input's hold capacitor
* settles, then s2 high, clk falling 5 ns later, a window of half a clock
* period), vcap floating on the array at code {{CMP_CODE}}: a preset low,
* vcap - vref up from -{{RAMP_SPAN}} to +{{RAMP_SPAN}} V in steps of
* {{RAMP_STEP}} V, a preset high, and down again.
*   offset_up_v     the trip point after low decisions: the middle of the
*                   step below the first that took cmp high going up (the
*                   comparator bench's bisection, after a preset low, finds
*                   the same within half a step)
*   offset_down_v   the trip point after high decisions: the middle of the
*                   step above the first that took cmp low going down
*   memory_v        offset_down_v - offset_up_v: how far the trip point
*                   moves with the decision before it
* A trip point outside the span, or a step where cmp ends between the
* levels, gives no figure.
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
.param tr={{T_EDGE}} w2={{PERIOD}}/2 vh={{VDD}} g=1u
.param cyc={g+5n+w2} rs={{RAMP_SPAN}} ds={{RAMP_STEP}} ns={floor(2*{{RAMP_SPAN}}/{{RAMP_STEP}}+0.5)+1} pp={{PRESET}}
* cycle k: s2 low from k cyc, up at k cyc + g; clk down 5 ns later, back
* up with s2's fall at (k + 1) cyc
Vs2 s2 0 pulse(0 {vh} {g} {tr} {tr} {cyc-g-tr} {cyc})
Vclk clk 0 pulse({vh} 0 {g+5n} {tr} {tr} {cyc-g-5n-tr} {cyc})
Vctl ctl 0 pulse(1 0 {g-1n} 0.1n 0.1n {cyc-g+0.8n} {cyc})
* cycle 0 a preset low, 1 .. ns the way up, ns + 1 a preset high, then down
Bx xr 0 v = floor(time/{cyc}) < 1 ? {-pp} : (floor(time/{cyc}) < {ns+1} ? {-rs} + (floor(time/{cyc}) - 1)*{ds} : (floor(time/{cyc}) < {ns+2} ? {pp} : {rs} - (floor(time/{cyc}) - {ns+2})*{ds}))
Bc vsrc 0 v = v(vref) + v(xr)
Sw vcap vsrc ctl 0 swm
.model swm sw(vt=0.5 vh=0 ron=1 roff=1e13)
Ccmp cmp 0 {{CMP_LOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
let w2 = {{PERIOD}} / 2
let cyc = 1e-6 + 5e-9 + w2
let ns = floor(2 * {{RAMP_SPAN}} / {{RAMP_STEP}} + 0.5) + 1
let ncyc = 2 * ns + 2
let tstop = ncyc * cyc
let vtop = 0.9 * {{VDD}}
let vbot = 0.1 * {{VDD}}
let c = vector(ncyc) * 0
let i = 0
dowhile i < {{SEARCH_BITS}}
  if floor({{CMP_CODE}} / 2^i) % 2 = 1
    alter vt$&i dc = {{VDD}}
  end
  let i = i + 1
end
tran 0.1n $&tstop 0 {{TMAX}}
let k = 0
dowhile k < ncyc
  let tk = (k + 1) * cyc - 1e-9
  meas tran ck find v(cmp) at=$&tk
  let c[k] = ck
  let k = k + 1
end
destroy all
let bad = 0
let k = 0
dowhile k < ncyc
  if c[k] > vbot and c[k] < vtop
    echo "@@! ramp: cmp between the levels at the end of step $&k (not resolved within half a clock period)"
    let bad = 1
  end
  let k = k + 1
end
if c[0] > vbot or c[ns + 1] < vtop
  echo "@@! ramp: a preset not taken"
  let bad = 1
end
let ku = -1
let kd = -1
let k = 1
dowhile k < ns + 1
  if ku < 0 and c[k] > vtop
    let ku = k
  end
  let k = k + 1
end
let k = ns + 2
dowhile k < ncyc
  if kd < 0 and c[k] < vbot
    let kd = k
  end
  let k = k + 1
end
if bad = 0
  if ku < 0 or kd < 0
    echo "@@! ramp: no flip within +-{{RAMP_SPAN}} V"
  else
    let xu = -{{RAMP_SPAN}} + (ku - 1) * {{RAMP_STEP}}
    let xd = {{RAMP_SPAN}} - (kd - ns - 2) * {{RAMP_STEP}}
    let vu = xu - {{RAMP_STEP}} / 2
    let vd = xd + {{RAMP_STEP}} / 2
    let me = vd - vu
    echo "@@ offset_up_v=$&vu"
    echo "@@ offset_down_v=$&vd"
    echo "@@ memory_v=$&me"
  end
end
.endc
.end
