* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench gains_mc: local-mismatch Monte Carlo of the gains
* bench in one ngspice process (the corner's _mm section: every fet's
* threshold and every res_high_po's body and heads draw anew at each draw,
* keyed to the device: benches/README.md, "The mismatch Monte Carlo"),
* fixed seed, at tt. The settings: all 81 in the full form ({{FULL}} = 1);
* in the short form (CI) codes 0, 1 (the largest switch share) and 79, 80
* (the longest string), each pair one step: a draw of all 81 costs 81 op
* points of lab1_ota's gmin stepping (README.md).
* Per draw k:
*   draw.gain_err_db.<k>  the largest magnitude over the settings measured
*                         of the gain at {{GAIN_F}} Hz against -k/2 dB, signed
*   draw.step_err_db.<k>  the largest magnitude over the steps measured
*                         (setting k against k - 1) of the step less -0.5 dB
*   draw.gain_rel_1.<k>   the gain at code 1 over 10^(-0.5/20): its sigma
*                         is the Pelgrom check's (gain_rel_pelgrom)
* A draw whose op point lands latched prints an @@! line naming it and no
* figure, and the runner gives no statistic of that Monte Carlo.
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option noopiter gminfactor=1000 klu
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip inp 0 dc {{VCM}} ac 0.5
Vin inn 0 dc {{VCM}} ac -0.5
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
$ the settings: the short form's four, or all 81
let full = {{FULL}}
let short = vector(4)
let short[0] = 0
let short[1] = 1
let short[2] = 79
let short[3] = 80
let nset = 4
if full = 1
  let nset = 81
end
let gprev = 0
let kprev = -2
let worst = 0
let wstep = 0
let grel = 0
let bad = 0
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  let bad = 0
  let worst = 0
  let wstep = 0
  let kprev = -2
  let m = 0
  dowhile m < nset
    let kk = m
    if full = 0
      let kk = short[m]
    end
    let i = 0
    dowhile i < 7
      let lv = (floor(kk / 2^i) - 2 * floor(kk / 2^(i+1))) * {{VDD}}
      alter vg$&i dc = $&lv
      let i = i + 1
    end
    if m = 0
      op
      let ep = abs(v(outp) - v(vcmref))
      let en = abs(v(outn) - v(vcmref))
      let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
      if ep > 0.3 or en > 0.3 or ec > {{OP_CM_BAND}}
        let vpo = v(outp)
        let vno = v(outn)
        echo "@@! draw $&k: op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
        let bad = 1
      end
      destroy all
    end
    if bad = 0
      ac lin 1 {{GAIN_F}} {{GAIN_F}}
      let gv = real(v(outp) - v(outn))
      let gm = mag(v(outp) - v(outn))
      if gv > 0
        let gdb = db(gm)
        let gerr = gdb + 0.5 * kk
        if abs(gerr) > abs(worst)
          let worst = gerr
        end
        if kk = kprev + 1
          let sterr = gdb - gprev + 0.5
          if abs(sterr) > abs(wstep)
            let wstep = sterr
          end
        end
        if kk = 1
          let grel = gm / 10^(-0.5/20)
        end
        let gprev = gdb
        let kprev = kk
      else
        echo "@@! draw $&k: setting $&kk: the gain's real part is not positive ($&gv)"
        let bad = 1
      end
      destroy all
    end
    let m = m + 1
  end
  if bad = 0
    echo "@@ draw.gain_err_db.$&k=$&worst"
    echo "@@ draw.step_err_db.$&k=$&wstep"
    echo "@@ draw.gain_rel_1.$&k=$&grel"
  end
  let k = k + 1
end
.endc
.end
