* lab1_ota bench settle: GBW from closed-loop settling (error area and error
* spectrum of a small step in the differential unity follower).
* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
*
* What it measures: the differential unity follower's response to a small
* differential input step. From it: gbw_settle_hz (the error area),
* settle_overshoot_pct, settle_area_s, and from the same record
* gbw_settle_cross_hz and pm_settle_cross_deg (the |T| = 1 crossing and the
* phase margin, from the error spectrum). They check gbw_hz and pm_ol_deg
* (ac_ol) without an AC analysis or an open-loop connection: a transient of
* the closed loop, read by time integrals.
*
* Connection: ideal controlled sources close the loop with beta = 1 exactly
* and hold the input common mode at VCM:
*   v(inp) = VCM + vs/2 + (v(outn) - v(outp))/2
*   v(inn) = VCM - vs/2 + (v(outp) - v(outn))/2
* so v(inp) - v(inn) = vs - vod: negative feedback, closed-loop differential
* gain +1 (vod = A/(1+A) vs). The sense ports are tied to the outputs,
* vcmref at VOCM, CLOAD from each output to ground: the loop gain is the
* open-loop differential gain A(s) of the loaded amplifier with its inputs
* driven by ideal sources, as in ac_ol. (Plain series sources, inp = outn +
* vs/2, would make the outputs drive the input pair's gate capacitance and
* feed the step through it: the response is then not A/(1+A). On the
* designer's first working netlist that read 148 MHz and 84 deg at tt,
* neither ac_ol's 179 MHz / 73 deg nor loopgain's 154 MHz / 72 deg; the
* error area, a low-frequency figure, was the same either way.)
*
* Model 1, the error area (fits any two-stage loop): write the loop gain as
* T(s) = (wu/s) F(s) with F(0) = 1 (F holds the second pole, the Miller or
* nulling-resistor zero, any further poles). The follower's error is
* E(s) = X(s) - Y(s) = X(s)/(1 + T(s)); for any input x(t) that settles at
* dx, the final-value theorem applied to the integral gives
*   integral_0^inf (x(t) - y(t)) dt = E(s -> 0) = dx / wu,
* whatever F is: the ringing of a two-pole loop adds and removes area in
* equal parts. With a finite DC gain A0 and x, y each normalised by its own
* final change (xn, yn),
*   area = integral (xn - yn) dt = (A0/(1+A0))/wu + (sum tau_p - sum tau_z - 1/p1)/(1+A0),
* 1/wu up to 1/A0 terms, wu = A0 p1 the integrator gain (the unity crossing
* of the -20 dB/dec asymptote |A(f)| f). gbw_settle_hz = 1/(2 pi area).
* (A first-order fit, t80 - t20 = tau ln 4, assumes F = 1 and reads a
* two-stage loop's ringing as speed.) Subtracting the input's own area makes
* the source's finite edge irrelevant.
* The |A| = 1 crossing wc that gbw_hz reports is wu |F(j wc)|: below wu for
* a second pole (wu/wc = 1/sin PM for a pure two-pole loop: 1.06 at PM 70,
* 1.15 at PM 60, 1.41 at PM 45), above it when a nulling-resistor zero lies
* below the crossing (lifts |A| f above the asymptote). So the area alone
* checks gbw_hz only to within that design-dependent factor.
*
* Model 2, the error spectrum (reads the crossing itself): with x a step
* whose edge has the shape R (here a linear ramp of tr = 0.1 ns,
* R(jw) = exp(-j w tr/2) sin(w tr/2)/(w tr/2)), X(s) = R(s)/s and
*   S(jw) = 1/(1 + T(jw)) = jw E(jw) / R(jw),
*   E(jw) = integral en(t) exp(-jw (t - t0)) dt over the edge's window
* (en = xn - yn decays within it; at w -> 0 this is the area theorem).
* T = 1/S - 1 (up to 1/A0 terms) is evaluated at 40 frequencies per decade
* from 0.3 to 10 times the area's GBW; gbw_settle_cross_hz is the |T| = 1
* crossing (log-log interpolation), pm_settle_cross_deg = 180 + phase of T
* there.
*
* Checked on behavioural loops with known T (two poles, A0 = 74 dB,
* wu = 100 MHz, PM 42 to 76 deg): gbw_settle_hz = wu within 0.02 %, the
* crossing within 0.02 %, the PM within 0.03 deg. On the crude transistor
* test amplifier (PM 68): gbw_settle_hz 117.4 MHz against |A| f = 117.5 MHz
* at 1 MHz, crossing 108.0 MHz against ac_ol's 108.4 MHz.
*
* Step size: dv = 10 mV differential (5 mV on each input), far below the
* input pair's linear range (its overdrive, ~100 mV) and the slew limit (an
* initial output slope of at most dv wu = 10 mV x 2 pi x 200 MHz = 13 V/us).
* Checked in the run: three edges, 0 -> dv, dv -> 0 and 0 -> dv/4, must give
* the same normalised area within 2 % (slewing or a non-linear step changes
* the area with the step's size and sign; measured: within 0.1 %); the
* closed-loop gain of each edge must be +1 within 5 % (a swapped sense
* latches the loop or gives a gain far from 1); the first edge must settle
* in its window (at most 1 % of its area in the last 20 %, overshoot below
* 100 %). Otherwise the figures are left out with an @@! line.
*
* Time steps: at most 100 ps (the full form, FULL = 1: 10 ps); on the crude
* test amplifier 10, 20 and 50 ps agreed within 0.01 %, on the designer's
* netlist 25 and 50 ps within 0.03 % and 0.05 deg. On lab1_ota at tt (its
* schematic and its R+C extraction, um build at ee8d296) 50 and 100 ps
* agreed within 0.09 % and 0.07 deg; 200 ps moved the crossing 0.36 % and
* saved no time on the R+C netlist (10 Newton iterations a point against
* 4.6). 100 ps halves the cost of the bench on that netlist.
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.param vcm={{VCM}} dv=10m
* tw: one edge's window, tr: the source's edge (also set in .control as tw, trr)
.param tw=300n tr=0.1n
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcm vcmn 0 {vcm}
* vs: 0 -> dv at tw/10, dv -> 0 at 1.1 tw, 0 -> dv/4 at 2.1 tw
Vs vs 0 dc 0 pwl(0 0 {0.1*tw} 0 {0.1*tw+tr} {dv} {1.1*tw} {dv} {1.1*tw+tr} 0 {2.1*tw} 0 {2.1*tw+tr} {dv/4})
Eap ap vcmn vs 0 0.5
Einp inp ap outn outp 0.5
Ean an vcmn vs 0 -0.5
Einn inn an outp outn 0.5
Vsp cmsp outp 0
Vsn cmsn outn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 {0.1*tw} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let tw = 300e-9
if {{FULL}} = 1
  let tmax = 10e-12
else
  let tmax = 100e-12
end
let tstop = 3.1*tw
tran $&tmax $&tstop 0 $&tmax
let vpo = v(outp)[0]
let vno = v(outn)[0]
let vro = v(vcmref)[0]
let lchp = abs(vpo - vro)
let lchn = abs(vno - vro)
let lchc = abs((vpo + vno)/2 - vro)
if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
  echo "@@! op point latched: the outputs are not where a working CMFB holds them at t = 0 (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
else
let vod = v(outp) - v(outn)
let xs = v(vs)
* edge k runs from t_k = (k + 0.1) tw to t_k + tw; values before it at t_k - 1 ns,
* final values as the mean of its last 5 % window
let ta1 = 0.1*tw
let tb1 = 1.1*tw
let ta2 = 1.1*tw
let tb2 = 2.1*tw
let ta3 = 2.1*tw
let tb3 = 3.1*tw
let tp1 = ta1 - 1e-9
let tf1 = tb1 - 0.05*tw
let tp2 = ta2 - 1e-9
let tf2 = tb2 - 0.05*tw
let tp3 = ta3 - 1e-9
let tf3 = tb3 - 0.05*tw
meas tran y0 find vod at=$&tp1
meas tran x0 find xs at=$&tp1
meas tran y1 avg vod from=$&tf1 to=$&tb1
meas tran x1 find xs at=$&tf1
meas tran y2 avg vod from=$&tf2 to=$&tb2
meas tran x2 find xs at=$&tf2
meas tran y3 avg vod from=$&tf3 to=$&tb3
meas tran x3 find xs at=$&tf3
let g1 = (y1 - y0)/(x1 - x0)
let g2 = (y2 - y1)/(x2 - x1)
let g3 = (y3 - y2)/(x3 - x2)
echo "settle: closed-loop gain of the three edges $&g1 $&g2 $&g3"
if abs(g1 - 1) > 0.05 or abs(g2 - 1) > 0.05 or abs(g3 - 1) > 0.05
  echo "@@! settle: closed-loop differential gain $&g1, not +1: the loop is latched, oscillating or its sense is swapped"
else
* normalised error of each edge, its area, the area of its last 20 %
  let e1 = (xs - x0)/(x1 - x0) - (vod - y0)/(y1 - y0)
  let e2 = (xs - x1)/(x2 - x1) - (vod - y1)/(y2 - y1)
  let e3 = (xs - x2)/(x3 - x2) - (vod - y2)/(y3 - y2)
  let tt1 = tb1 - 0.2*tw
  meas tran ar1 integ e1 from=$&ta1 to=$&tb1
  meas tran ar2 integ e2 from=$&ta2 to=$&tb2
  meas tran ar3 integ e3 from=$&ta3 to=$&tb3
  meas tran at1 integ e1 from=$&tt1 to=$&tb1
  let yn1 = (vod - y0)/(y1 - y0)
  meas tran ymx max yn1 from=$&ta1 to=$&tb1
  let ovs = 100*(ymx - 1)
  let r2 = ar2/ar1
  let r3 = ar3/ar1
  let tail = at1/ar1
  let gbws = 1/(2*pi*ar1)
  echo "settle: areas $&ar1 $&ar2 $&ar3 s, ratios $&r2 $&r3, tail fraction $&tail, overshoot $&ovs %"
  if abs(tail) > 0.01 or ovs > 100
    echo "@@! settle: the follower does not settle after a small step (overshoot $&ovs %, $&tail of the area in the window's last 20 %): the differential loop is unstable or nearly so"
  else
    if abs(r2 - 1) > 0.02 or abs(r3 - 1) > 0.02
      echo "@@! settle: the error area depends on the step (falling/rising $&r2, quarter/full $&r3, more than 2 %): the step is not small-signal"
    else
      echo "@@ gbw_settle_hz=$&gbws"
      echo "@@ settle_overshoot_pct=$&ovs"
      echo "@@ settle_area_s=$&ar1"
* the loop gain from the error spectrum of edge 1: S = jw E(jw)/R(jw), T = 1/S - 1
      let tau = time - ta1
      let trr = 0.1e-9
      let kk = -21
      let found = 0
      let mprev = 0
      let fprev = 0
      let pprev = 0
      dowhile kk <= 40
        let fk = gbws*exp(ln(10)*kk/40)
        let wk = 2*pi*fk
        let ec = e1*cos(wk*tau)
        let es = e1*sin(wk*tau)
        meas tran eci integ ec from=$&ta1 to=$&tb1
        meas tran esi integ es from=$&ta1 to=$&tb1
        let th = wk*trr/2
        let sn = sin(th)/th
        let sr = wk*(esi*cos(th) - eci*sin(th))/sn
        let si = wk*(eci*cos(th) + esi*sin(th))/sn
        let s2 = sr*sr + si*si
        let tre = sr/s2 - 1
        let tim = -si/s2
        let tm = sqrt(tre*tre + tim*tim)
        let pmz = -tre - j(tim)
        let pmk = 180/pi*ph(pmz)
        if found = 0
          if tm < 1
            if kk > -21
              let fr = ln(mprev)/(ln(mprev) - ln(tm))
              let fx = fprev*exp(fr*ln(fk/fprev))
              let pmx = pprev + fr*(pmk - pprev)
              let found = 1
            else
              let found = -1
            end
          end
        end
        if found <> 0
          break
        end
        let mprev = tm
        let fprev = fk
        let pprev = pmk
        let kk = kk + 1
      end
      if found = 1
        echo "@@ gbw_settle_cross_hz=$&fx"
        echo "@@ pm_settle_cross_deg=$&pmx"
      else
        echo "@@! settle: no unity crossing of the loop gain from the error spectrum between 0.3 and 10 times the area's GBW"
      end
    end
  end
end
end
.endc
.end
