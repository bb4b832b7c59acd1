* lab1_ota bench cm_step: CMFB phase margin and unity-gain frequency from an
* output common-mode step.
* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
*
* What it measures: the plain unity-feedback connection (inp = outn,
* inn = outp, vcmref at VOCM, CLOAD from each output to ground) with a small
* in-phase step source in series between each output and its sense port:
* v(cmsp) = v(outp) + vstep, v(cmsn) = v(outn) + vstep. The CMFB holds the
* sensed common mode at vcmref, so the output common mode moves by
* -T/(1+T) of the step, T the common-mode loop gain (the CMFB path and the
* input pair's common-mode path together, as the in-phase output probes of
* loopgain_cm see them). It checks pm_cmfb_deg and cm_ugf_hz (loopgain_cm)
* with no AC analysis and no probe: a transient read by time integrals.
* Keys: cm_overshoot_pct; pm_cmfb_step_deg (from the overshoot) or, with no
* overshoot, the bound cm_step_pm_min_deg = 76.3; cm_ugf_step_hz (error
* area); cm_ugf_step_cross_hz and pm_cmfb_step_cross_deg (error spectrum).
*
* Models:
* - Phase margin from the overshoot Mp of the output common mode: an
*   equivalent second-order closed loop, Mp = exp(-pi zeta / sqrt(1 - zeta^2)),
*   so zeta = -ln Mp / sqrt(pi^2 + ln^2 Mp); for the two-pole loop
*   T = wu/(s (1 + s/p2)) that closed loop has
*   PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
*   Below a measurable overshoot (0.02 %: zeta >= 0.94) the bench says so
*   with an @@! line and gives the bound cm_step_pm_min_deg = 76.3 (zeta = 1)
*   instead of pm_cmfb_step_deg.
* - Unity-gain frequency from the error area, as in settle.sp: for
*   T(s) = (wu/s) F(s), F(0) = 1, integral (xn - yn) dt = 1/wu up to 1/A0 terms
*   (xn, yn the step and the output common mode, each normalised by its own
*   final change), whatever F holds. cm_ugf_step_hz = 1/(2 pi area): the
*   integrator gain of T, which loopgain_cm's cm_ugf_hz (the |T| = 1
*   crossing) equals only within 1/|F(j wc)| (about 1/sin PM for a two-pole
*   loop: 1.15 at PM 60, 1.41 at PM 45).
* - The crossing and the phase margin from the error spectrum, as in
*   settle.sp: S(jw) = 1/(1 + T(jw)) = jw E(jw)/R(jw), E the Fourier integral
*   of xn - yn over the edge's window, R that of the source's 0.1 ns ramp;
*   T = 1/S - 1 at 40 frequencies per decade from 0.3 to 10 times the area's
*   UGF, the |T| = 1 crossing by log-log interpolation, the PM there.
* Checked on behavioural loops with known T (two poles, PM 31 to 76 deg):
* the overshoot PM within 0.03 deg, the crossing within 0.03 %, the
* spectrum PM within 0.03 deg, the area UGF within 0.1 % of wu. On the
* crude transistor test amplifier (probe: 48.1 MHz, 62.6 deg) the step gave
* 63.5 deg from the overshoot, 49.5 MHz and 62.5 deg from the spectrum.
*
* Final value: with a common-mode path through the input pair (Tin, its
* loop gain, beside the CMFB's Tc) the output common mode moves by
* -Tc/(1 + Tc + Tin) of the step, not -1: -1.19 on the crude test amplifier
* (an input-pair path of about -17 % of the CMFB's gain, positive feedback).
* Normalising by the final change removes that scale; the figures then read
* the whole loop Tc + Tin where both paths share the amplifier's poles, and
* differ from the probe's by a few % where they do not (crude amplifier:
* crossing 3 % above the probe's).
*
* Step size: dv = 2 mV, in three windows 0 -> dv, dv -> 0 and 0 -> dv/2.
* The CMFB sense is less linear than the differential pair: on the crude
* test amplifier (a weak-inversion CMFB pair) the area grew 1.4 % from 2 mV
* to 10 mV and 8 % at 40 mV, the overshoot fell from 6.0 % to 5.0 % at
* 40 mV; on the designer's first working netlist the falling edge's area was
* 3 % below the rising edge's at 5 mV and 0.8 % at 2 mV.
* Checked in the run, else the figures concerned are left out with an @@!:
* - the output common mode moves against the step by 0.5 to 2 times it, on
*   each edge (a loop that holds the common mode; a swapped CMFB sense
*   latches or moves it with the step);
* - the first edge settles in its window (at most 1 % of its area in the
*   last 20 %) and overshoots less than 100 % (else: CM loop unstable);
* - the three overshoots agree within 0.5 point or 5 % (else no overshoot,
*   no PM, no crossing), the three normalised areas within 3 % (else no
*   area UGF). At 16 deg of CM phase margin the 65 % overshoot agreed within
*   2 % between the edges and gave 15.5 deg (spectrum: 14.4 deg) against the
*   probe's 15.8, while the area, a small sum of large alternating lobes,
*   differed by 7 %.
* Time steps: at most 200 ps (the full form, FULL = 1: 10 ps); 25 and 50 ps
* agreed within 0.2 % and 0.1 deg on the crude and the designer's netlists;
* on lab1_ota at tt (its schematic and its R+C extraction, um build at
* ee8d296) 50 and 200 ps within 0.02 % and 0.01 deg, at a quarter of the
* cost (the CM loop crosses near 30 MHz: 160 points a period).
* Op point: the intended one (benches/README.md, "The operating point":
* a second run with the DC helper where the first lands latched); a state
* latched all the same is an @@! error and gives no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.param dv=2m
* tw: one edge's window, tr: the source's edge (also set in .control as tw, trr)
.param tw=300n tr=0.1n
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vfp inp outn 0
Vfn inn outp 0
Vstp cmsp outp dc 0 pwl(0 0 {0.1*tw} 0 {0.1*tw+tr} {dv} {1.1*tw} {dv} {1.1*tw+tr} 0 {2.1*tw} 0 {2.1*tw+tr} {dv/2})
Vstn cmsn outn dc 0 pwl(0 0 {0.1*tw} 0 {0.1*tw+tr} {dv} {1.1*tw} {dv} {1.1*tw+tr} 0 {2.1*tw} 0 {2.1*tw+tr} {dv/2})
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
  let tmax = 200e-12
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
let ycm = (v(outp) + v(outn))/2
let xs = v(cmsp) - v(outp)
let ta1 = 0.1*tw
let tb1 = 1.1*tw
let ta2 = 1.1*tw
let tb2 = 2.1*tw
let ta3 = 2.1*tw
let tb3 = 3.1*tw
let tp1 = ta1 - 1e-9
let tf1 = tb1 - 0.05*tw
let tf2 = tb2 - 0.05*tw
let tf3 = tb3 - 0.05*tw
meas tran y0 find ycm at=$&tp1
meas tran x0 find xs at=$&tp1
meas tran y1 avg ycm from=$&tf1 to=$&tb1
meas tran x1 find xs at=$&tf1
meas tran y2 avg ycm from=$&tf2 to=$&tb2
meas tran x2 find xs at=$&tf2
meas tran y3 avg ycm from=$&tf3 to=$&tb3
meas tran x3 find xs at=$&tf3
let g1 = (y1 - y0)/(x1 - x0)
let g2 = (y2 - y1)/(x2 - x1)
let g3 = (y3 - y2)/(x3 - x2)
echo "cm_step: output CM change per step, three edges: $&g1 $&g2 $&g3"
let okg = 1
if g1 > -0.5 or g2 > -0.5 or g3 > -0.5
  echo "@@! cm_step: the output common mode moved by $&g1 times the sense step, not about -1: the CMFB loop is open, latched, oscillating or of the wrong sense"
  let okg = 0
else
  if g1 < -2 or g2 < -2 or g3 < -2
    echo "@@! cm_step: the output common mode moved by $&g1 times the sense step: a common-mode path through the input pair nearly cancels the CMFB, or the loop oscillates"
    let okg = 0
  end
end
if okg = 1
  let yn1 = (ycm - y0)/(y1 - y0)
  let yn2 = (ycm - y1)/(y2 - y1)
  let yn3 = (ycm - y2)/(y3 - y2)
  let e1 = (xs - x0)/(x1 - x0) - yn1
  let e2 = (xs - x1)/(x2 - x1) - yn2
  let e3 = (xs - x2)/(x3 - x2) - yn3
  let tt1 = tb1 - 0.2*tw
  meas tran ar1 integ e1 from=$&ta1 to=$&tb1
  meas tran ar2 integ e2 from=$&ta2 to=$&tb2
  meas tran ar3 integ e3 from=$&ta3 to=$&tb3
  meas tran at1 integ e1 from=$&tt1 to=$&tb1
  meas tran ym1 max yn1 from=$&ta1 to=$&tb1
  meas tran ym2 max yn2 from=$&ta2 to=$&tb2
  meas tran ym3 max yn3 from=$&ta3 to=$&tb3
  let ovs = 100*(ym1 - 1)
  let ov2 = 100*(ym2 - 1)
  let ov3 = 100*(ym3 - 1)
  let r2 = ar2/ar1
  let r3 = ar3/ar1
  let tail = at1/ar1
  let ugf = 1/(2*pi*ar1)
  echo "cm_step: areas $&ar1 $&ar2 $&ar3 s, overshoots $&ovs $&ov2 $&ov3 %, tail fraction $&tail"
  if abs(tail) > 0.01 or ovs > 100
    echo "@@! cm_step: the output common mode does not settle after a small step (overshoot $&ovs %, $&tail of the area in the window's last 20 %): the CM loop is unstable or nearly so"
  else
* the area (and the UGF from it): same within 3 %
    if abs(r2 - 1) > 0.03 or abs(r3 - 1) > 0.03
      echo "@@! cm_step: the error area depends on the step (falling/rising $&r2, half/full $&r3): not small-signal (a strongly ringing loop magnifies a small non-linearity in the area), no UGF"
    else
      echo "@@ cm_ugf_step_hz=$&ugf"
    end
* the overshoot (and the phase margin from it): same within 0.5 point or 5 %
    let otol = 0.5
    if 0.05*ovs > otol
      let otol = 0.05*ovs
    end
    if abs(ov2 - ovs) > otol or abs(ov3 - ovs) > otol
      echo "@@! cm_step: the overshoot depends on the step (rising $&ovs %, falling $&ov2 %, half step $&ov3 %): not small-signal, no overshoot or phase margin"
    else
      echo "@@ cm_overshoot_pct=$&ovs"
* the loop gain from the error spectrum of edge 1: S = jw E(jw)/R(jw), T = 1/S - 1
      let tau = time - ta1
      let trr = 0.1e-9
      let kk = -21
      let found = 0
      let mprev = 0
      let fprev = 0
      let pprev = 0
      dowhile kk <= 40
        let fk = ugf*exp(ln(10)*kk/40)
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
        echo "@@ cm_ugf_step_cross_hz=$&fx"
        echo "@@ pm_cmfb_step_cross_deg=$&pmx"
      else
        echo "@@! cm_step: no unity crossing of the CM loop gain from the error spectrum between 0.3 and 10 times the area's UGF"
      end
      if ovs > 0.02
        let lm = -ln(ovs/100)
        let zeta = lm/sqrt(pi*pi + lm*lm)
        let z2 = zeta*zeta
        let pmr = atan(2*zeta/sqrt(sqrt(1 + 4*z2*z2) - 2*z2))
        let pmd = 180/pi*pmr
        echo "cm_step: zeta $&zeta"
        echo "@@ pm_cmfb_step_deg=$&pmd"
      else
        echo "@@! cm_step: the output common-mode step shows no overshoot ($&ovs %): zeta >= 1, PM >= 76 deg"
        echo "@@ cm_step_pm_min_deg=76.3"
      end
    end
  end
end
end
.endc
.end
