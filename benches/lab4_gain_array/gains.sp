* ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* lab4_gain_array bench gains: the stage's gain at each of the 81
* settings, in one ngspice process: the code pins are driven by sources,
* setting k (0 .. 80, -k/2 dB) put on them by `alter` (g6 .. g0 = k in
* binary, a bit at {{VDD}} or 0 V), then an AC analysis at {{GAIN_F}} Hz
* and at {{HD_F}} Hz (its own op point: the code moves the decoder and the
* switches).
* Inputs ac +0.5 / -0.5 (Vid = 1) around {{VCM}}, {{CLOAD}} on each output.
* Prints, for setting k:
*   gain_v_<k>      the gain, the real part of (v(outp) - v(outn)) / Vid
*                   (positive: inp's summing node drives outn)
*   gain_db_<k>     its magnitude in dB
*   gain_err_db_<k> gain_db_<k> against -k/2 dB
*   step_db_<k>     (k >= 1) gain_db_<k> - gain_db_<k-1>: -0.5 dB by design
*   step_err_db_<k> step_db_<k> + 0.5
*   droop_db_<k>    the gain at {{HD_F}} Hz against the gain at {{GAIN_F}}, dB
*                   (shown, not graded: the string's and the switches'
*                   capacitance against its megohms at the lowest gains)
*   gain_err_db     the largest magnitude of the 81 gain errors, signed
*   step_err_db     the largest magnitude of the 80 step errors, signed
* Op point: a nodeset on the output ports and, where the outputs' mean lands
* more than {{OP_CM_BAND}} V (or an output 0.3 V) from vcmref, a second run
* with the DC helper on the outputs (benches/README.md, "The operating
* point"); a state latched all the same gives no figure. Each op point
* starts straight from ngspice's gmin stepping (`noopiter`, a factor of
* 1000 a step): lab1_ota's Newton iterations do not converge from its
* first guess (benches/lab4_gain_array/README.md).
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
$ vectors made before any analysis live in the constants plot, seen from
$ every later plot
let latched = 0
let nok = 0
let gprev = 0
let pok = 0
let worst = 0
let wstep = 0
let k = 0
dowhile k < 81
  let i = 0
  dowhile i < 7
    let lv = (floor(k / 2^i) - 2 * floor(k / 2^(i+1))) * {{VDD}}
    alter vg$&i dc = $&lv
    let i = i + 1
  end
  if k = 0
    op
    let lchp = abs(v(outp) - v(vcmref))
    let lchn = abs(v(outn) - v(vcmref))
    let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
    if lchp > 0.3 or lchn > 0.3 or lchc > {{OP_CM_BAND}}
      let vpo = v(outp)
      let vno = v(outn)
      echo "@@! op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
      let latched = 1
    end
    destroy all
  end
  if latched = 0
    $ three points, the first and the last read (ngspice 45 makes one of `lin 2`)
    ac lin 3 {{GAIN_F}} {{HD_F}}
    let gvv = real(v(outp) - v(outn))
    let gmv = mag(v(outp) - v(outn))
    let gv = gvv[0]
    let gm = gmv[0]
    if gv > 0
      let gdb = db(gm)
      let droop = db(gmv[2] / gm)
      echo "@@ droop_db_$&k=$&droop"
      let gerr = gdb + 0.5 * k
      echo "@@ gain_v_$&k=$&gv"
      echo "@@ gain_db_$&k=$&gdb"
      echo "@@ gain_err_db_$&k=$&gerr"
      if abs(gerr) > abs(worst)
        let worst = gerr
      end
      if k > 0 and pok = 1
        let st = gdb - gprev
        let sterr = st + 0.5
        echo "@@ step_db_$&k=$&st"
        echo "@@ step_err_db_$&k=$&sterr"
        if abs(sterr) > abs(wstep)
          let wstep = sterr
        end
      end
      let gprev = gdb
      let pok = 1
      let nok = nok + 1
    else
      let pok = 0
      echo "@@! setting $&k: the gain's real part is not positive ($&gv): no gain of the stage's sense at {{GAIN_F}} Hz"
    end
    destroy all
  end
  let k = k + 1
end
if nok = 81
  echo "@@ gain_err_db=$&worst"
  echo "@@ step_err_db=$&wstep"
end
.endc
.end
