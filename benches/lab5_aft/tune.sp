* ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* lab5_aft bench tune: the tuning loop co-simulated. ngspice runs the
* analog half at transistor level; Icarus runs the 6-bit search
* (labs/lab5/aft_search.v, compiled by the runner: {{COSIM_SEARCH}})
* through ngspice's d_cosim, bridged at half the supply. The loop sees RC
* only against the clock period, so an RC spread s is set as the clock
* period {{PERIOD}} / (1 + s): the table's nine settings s = -{{RC_SPREAD}}
* to +{{RC_SPREAD}} in steps of {{RC_SPREAD}}/4, one after another in one
* transient (Icarus's engine runs once per ngspice process), after one
* idle period, each in a window of nc = {{SEARCH_CYCLES}} + 4 periods of its own
* clock (sc = {{SEARCH_CYCLES}}, the search's count):
*   edge 0        start low: the search resets (code 0, done low)
*   edge 1        the first edge that sees start: the first discharge
*   edge sc + 1   the last decision: done rises, the code holds
*   then the bench holds s0 high from a quarter period after it to edge
*                 sc + 2, and s1 for 1.6 periods from there: tx, from s1's
*                 rise to vcap reaching vref, is the found code's charge
*                 time (eq. 9: vcap = I2 t / C; up to 1.6 periods, RC 60 %
*                 over the period, is timed)
*   start falls a quarter period before the next window's edge 0
* s0 and s1 reach the DUT as the larger of the search's and the bench's
* (the search holds both low once done). Prints, per setting k = 0..8:
*   spread_<k>   the setting s
*   code_<k>     the code found (t5..t0 after done)
*   tx_<k>       the found code's charge time to vref, s: C vref / I2
*   rc_loop_<k>  tx_<k> (1 + s) / {{PERIOD}} - 1: the RC the loop's own charge
*                path gives against the period, signed (the prediction
*                from the code step and the offset is this one)
*   rc_err_<k>   R C after tuning against the period, signed:
*                (1 + rc_loop_<k>) (I2 / I1) (vr / vref) - 1, with R = vr / I1
*                (the replica's resistor) and C = I2 tx / vref
*   rc_err       the largest magnitude of the nine, signed (the row)
*   mirror_err   I2 / I1 - 1 and replica_err, vr / vref - 1: the mirror's
*                and the replica amplifier's parts, read by name at the
*                transient's end (XM1's and XM2's drain currents, node vr:
*                labs/lab5/README.md); without them, no residual
*   idd_a        the supply current averaged over the whole transient
* A search whose done is not low half a period before edge sc + 1 and high
* half a period after it did not run (a logic that did not load leaves every
* output at 0) or took another count of cycles: @@!, no figure.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vr vref 0 {{VREF}}
Ccmp cmp 0 {{CMP_LOAD}}
.param per={{PERIOD}} sp={{RC_SPREAD}} tr={{T_EDGE}} vh={{VDD}} sc={{SEARCH_CYCLES}} nc={sc+4}
.param sg0={-sp+0*sp/4} p0={per/(1+sg0)}
.param sg1={-sp+1*sp/4} p1={per/(1+sg1)}
.param sg2={-sp+2*sp/4} p2={per/(1+sg2)}
.param sg3={-sp+3*sp/4} p3={per/(1+sg3)}
.param sg4={-sp+4*sp/4} p4={per/(1+sg4)}
.param sg5={-sp+5*sp/4} p5={per/(1+sg5)}
.param sg6={-sp+6*sp/4} p6={per/(1+sg6)}
.param sg7={-sp+7*sp/4} p7={per/(1+sg7)}
.param sg8={-sp+8*sp/4} p8={per/(1+sg8)}
.param w0={per}
.param w1={w0+nc*p0}
.param w2={w1+nc*p1}
.param w3={w2+nc*p2}
.param w4={w3+nc*p3}
.param w5={w4+nc*p4}
.param w6={w5+nc*p5}
.param w7={w6+nc*p6}
.param w8={w7+nc*p7}
* the clock: window k's nc periods of p<k>, the sources in series (each 0 outside its window)
Vck0 clk ck1 pulse(0 {vh} {w0} {tr} {tr} {p0/2-tr} {p0} {nc})
Vck1 ck1 ck2 pulse(0 {vh} {w1} {tr} {tr} {p1/2-tr} {p1} {nc})
Vck2 ck2 ck3 pulse(0 {vh} {w2} {tr} {tr} {p2/2-tr} {p2} {nc})
Vck3 ck3 ck4 pulse(0 {vh} {w3} {tr} {tr} {p3/2-tr} {p3} {nc})
Vck4 ck4 ck5 pulse(0 {vh} {w4} {tr} {tr} {p4/2-tr} {p4} {nc})
Vck5 ck5 ck6 pulse(0 {vh} {w5} {tr} {tr} {p5/2-tr} {p5} {nc})
Vck6 ck6 ck7 pulse(0 {vh} {w6} {tr} {tr} {p6/2-tr} {p6} {nc})
Vck7 ck7 ck8 pulse(0 {vh} {w7} {tr} {tr} {p7/2-tr} {p7} {nc})
Vck8 ck8 0 pulse(0 {vh} {w8} {tr} {tr} {p8/2-tr} {p8} {nc})
* start: low at each window's first edge (the search resets), high from a quarter period after it
Vst0 start st1 pulse(0 {vh} {w0+0.25*p0} {tr} {tr} {(nc-0.5)*p0-tr} {nc*p0} 1)
Vst1 st1 st2 pulse(0 {vh} {w1+0.25*p1} {tr} {tr} {(nc-0.5)*p1-tr} {nc*p1} 1)
Vst2 st2 st3 pulse(0 {vh} {w2+0.25*p2} {tr} {tr} {(nc-0.5)*p2-tr} {nc*p2} 1)
Vst3 st3 st4 pulse(0 {vh} {w3+0.25*p3} {tr} {tr} {(nc-0.5)*p3-tr} {nc*p3} 1)
Vst4 st4 st5 pulse(0 {vh} {w4+0.25*p4} {tr} {tr} {(nc-0.5)*p4-tr} {nc*p4} 1)
Vst5 st5 st6 pulse(0 {vh} {w5+0.25*p5} {tr} {tr} {(nc-0.5)*p5-tr} {nc*p5} 1)
Vst6 st6 st7 pulse(0 {vh} {w6+0.25*p6} {tr} {tr} {(nc-0.5)*p6-tr} {nc*p6} 1)
Vst7 st7 st8 pulse(0 {vh} {w7+0.25*p7} {tr} {tr} {(nc-0.5)*p7-tr} {nc*p7} 1)
Vst8 st8 0 pulse(0 {vh} {w8+0.25*p8} {tr} {tr} {(nc-0.5)*p8-tr} {nc*p8} 1)
* the bench's measurement of the found code: s0 from a quarter period after edge sc+1 to edge sc+2, then s1 1.6 periods
Vma0 ms0 ma1 pulse(0 {vh} {w0+(sc+1.25)*p0} {tr} {tr} {0.75*p0-tr} {nc*p0} 1)
Vma1 ma1 ma2 pulse(0 {vh} {w1+(sc+1.25)*p1} {tr} {tr} {0.75*p1-tr} {nc*p1} 1)
Vma2 ma2 ma3 pulse(0 {vh} {w2+(sc+1.25)*p2} {tr} {tr} {0.75*p2-tr} {nc*p2} 1)
Vma3 ma3 ma4 pulse(0 {vh} {w3+(sc+1.25)*p3} {tr} {tr} {0.75*p3-tr} {nc*p3} 1)
Vma4 ma4 ma5 pulse(0 {vh} {w4+(sc+1.25)*p4} {tr} {tr} {0.75*p4-tr} {nc*p4} 1)
Vma5 ma5 ma6 pulse(0 {vh} {w5+(sc+1.25)*p5} {tr} {tr} {0.75*p5-tr} {nc*p5} 1)
Vma6 ma6 ma7 pulse(0 {vh} {w6+(sc+1.25)*p6} {tr} {tr} {0.75*p6-tr} {nc*p6} 1)
Vma7 ma7 ma8 pulse(0 {vh} {w7+(sc+1.25)*p7} {tr} {tr} {0.75*p7-tr} {nc*p7} 1)
Vma8 ma8 0 pulse(0 {vh} {w8+(sc+1.25)*p8} {tr} {tr} {0.75*p8-tr} {nc*p8} 1)
Vmb0 ms1 mb1 pulse(0 {vh} {w0+(sc+2)*p0} {tr} {tr} {1.6*p0-tr} {nc*p0} 1)
Vmb1 mb1 mb2 pulse(0 {vh} {w1+(sc+2)*p1} {tr} {tr} {1.6*p1-tr} {nc*p1} 1)
Vmb2 mb2 mb3 pulse(0 {vh} {w2+(sc+2)*p2} {tr} {tr} {1.6*p2-tr} {nc*p2} 1)
Vmb3 mb3 mb4 pulse(0 {vh} {w3+(sc+2)*p3} {tr} {tr} {1.6*p3-tr} {nc*p3} 1)
Vmb4 mb4 mb5 pulse(0 {vh} {w4+(sc+2)*p4} {tr} {tr} {1.6*p4-tr} {nc*p4} 1)
Vmb5 mb5 mb6 pulse(0 {vh} {w5+(sc+2)*p5} {tr} {tr} {1.6*p5-tr} {nc*p5} 1)
Vmb6 mb6 mb7 pulse(0 {vh} {w6+(sc+2)*p6} {tr} {tr} {1.6*p6-tr} {nc*p6} 1)
Vmb7 mb7 mb8 pulse(0 {vh} {w7+(sc+2)*p7} {tr} {tr} {1.6*p7-tr} {nc*p7} 1)
Vmb8 mb8 0 pulse(0 {vh} {w8+(sc+2)*p8} {tr} {tr} {1.6*p8-tr} {nc*p8} 1)
* the search: start, clk and cmp in; the phases, the code (t5 first) and done out
aadc [clk start cmp] [dclk dstart dcmp] tobits
.model tobits adc_bridge(in_low={vh/2} in_high={vh/2})
asearch [dclk dstart dcmp] [ds0 ds1 ds2 dt5 dt4 dt3 dt2 dt1 dt0 ddone] search
.model search d_cosim simulation="ivlng" sim_args=["{{COSIM_SEARCH}}"]
adac [ds0 ds1 ds2 dt5 dt4 dt3 dt2 dt1 dt0 ddone] [qs0 qs1 s2 t5 t4 t3 t2 t1 t0 done] tovolts
.model tovolts dac_bridge(out_low=0 out_high={{VDD}} t_rise={{T_EDGE}} t_fall={{T_EDGE}})
Bs0 s0 0 v = max(v(qs0), v(ms0))
Bs1 s1 0 v = max(v(qs1), v(ms1))
Rdone done 0 1meg
Xdut {{PORTS}} {{SUBCKT}}
.control
let per = {{PERIOD}}
let sp = {{RC_SPREAD}}
let sc = {{SEARCH_CYCLES}}
let nc = sc + 4
let ps = vector(9)
let ws = vector(9)
let w = per
let k = 0
dowhile k < 9
  let s = -sp + k * sp / 4
  let ps[k] = per / (1 + s)
  let ws[k] = w
  let w = w + nc * ps[k]
  let k = k + 1
end
let tstop = w
let tmax = {{TUNE_TMAX}}
tran {{T_EDGE}} $&tstop 0 $&tmax
$ the replica, read by name at the transient's end (labs/lab5/README.md):
$ I1, XM1's drain current (into the resistor), I2, XM2's (the mirror's
$ copy), and the resistor's top node vr: R C = (vr / I1) C and the charge
$ time is C vref / I2, so R C = tx (I2 / I1) (vr / vref)
let i1 = -1
let i2 = -1
let vr = -1
let i1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[id])
let i2 = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[id])
let vrv = v(xdut.vr)
let vr = vrv[length(vrv) - 1]
let rep = 0
if i1 > 0 and i2 > 0 and vr > 0
  let rep = (i2 / i1) * (vr / {{VREF}})
  let mirr = i2 / i1 - 1
  let repl = vr / {{VREF}} - 1
  echo "@@ mirror_err=$&mirr"
  echo "@@ replica_err=$&repl"
else
  echo "@@! the replica's XM1, XM2 or node vr is not there by those names (labs/lab5/README.md): no residual"
end
let worst = 0
let nok = 0
let k = 0
dowhile k < 9
  let s = -sp + k * sp / 4
  let p = ps[k]
  let t0k = ws[k]
  echo "@@ spread_$&k=$&s"
  $ done low half a period before the last decision, high half a period after
  let ta = t0k + (sc + 0.5) * p
  let tb = t0k + (sc + 1.5) * p
  set tas = "$&ta"
  set tbs = "$&tb"
  let da = -1
  let db = -1
  meas tran da find v(done) at=$tas
  meas tran db find v(done) at=$tbs
  let code = 0
  let i = 0
  dowhile i < 6
    let bi = -1
    meas tran bi find v(t$&i) at=$tbs
    if bi > {{VDD}} / 2
      let code = code + 2^i
    end
    let i = i + 1
  end
  $ the bench's charge of the found code: from s1's rise to vcap at vref
  let tm = t0k + (sc + 1.5) * p
  let tend = t0k + (sc + 3.6) * p
  set tms = "$&tm"
  let trs = -1
  let tvr = -1
  let tx = -1
  meas tran trs when v(s1)={{VDD}}/2 rise=1 td=$tms
  meas tran tvr when v(vcap)={{VREF}} rise=1 td=$tms
  if da < {{VDD}} / 2 and db > {{VDD}} / 2 and trs > 0 and tvr > trs and tvr < tend and rep > 0
    let tx = tvr - trs
    let lerr = tx / p - 1
    let err = (tx / p) * rep - 1
    echo "@@ code_$&k=$&code"
    echo "@@ tx_$&k=$&tx"
    echo "@@ rc_err_$&k=$&err"
    echo "@@ rc_loop_$&k=$&lerr"
    if abs(err) > abs(worst)
      let worst = err
    end
    let nok = nok + 1
  else
    echo "@@! setting $&k (spread $&s): the search did not raise done after {{SEARCH_CYCLES}} cycles (done $&da V, then $&db V), or the found code's charge did not reach vref within 1.6 periods (the logic did not run, or ran another count of cycles)"
  end
  let k = k + 1
end
meas tran iavg avg i(vdd) from=0 to=$&tstop
let idd = -iavg
echo "@@ idd_a=$&idd"
if nok = 9
  echo "@@ rc_err=$&worst"
end
.endc
.end
