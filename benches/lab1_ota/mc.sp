* ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* lab1_ota bench mc: local-mismatch Monte Carlo in one ngspice process (the
* corner's _mm section, every device's draws keyed to it: benches/README.md,
* "The mismatch Monte Carlo"), fixed seed. Unity feedback, crossed, through
* two series sources:
* inn = outp + Vcp, inp = outn + Vcn; sense ports tied to the outputs.
* Per draw k:
*   draw.offset_v.<k> = v(outp) - v(outn) (input offset, unity feedback)
*   draw.cmrr_db.<k>  = -20 log10 |Vod/Vcm| at 10 Hz, Vcp = Vcn = ac 1 in
*                       phase (input-referred: Vod/Vcm = Acm-dm/Adm)
*   draw.psrr_db.<k>  = -20 log10 |Vod/Vdd| at 10 Hz, ac 1 on vdd
* Every draw's op point is the intended one (benches/README.md, "The
* operating point": where a draw lands the outputs' mean more than
* {{OP_CM_BAND}} V from vcmref, the runner runs the whole Monte Carlo
* again with the DC helper).
* A draw latched all the same prints an @@! line naming the draw and no
* figures, and the runner gives no statistic of that Monte Carlo (a sigma
* over the draws that converged would be graded on a chosen subset).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
Vdd vdd 0 dc {{VDD}} ac 0
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vcp inn outp dc 0 ac 1
Vcn inp outn dc 0 ac 1
Vsp outp cmsp 0
Vsn outn cmsn 0
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 1
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
* Each draw's op point is solved once for both AC runs' and the offset's
* sake: the CMRR run keeps it as a plot of its own (keepopinfo, read back
* with `setplot previous`), so the offset and the latch check read the very
* solution the CMRR was taken at, and no separate `op` solves it a third
* time. The PSRR run solves it again (ngspice solves the op point before
* every AC run), from the same start, to the same numbers.
.option keepopinfo
.control
{{MC_DRAWS}}
let k = 0
dowhile k < {{MC_RUNS}}
  {{MC_DRAW}}
  ac lin 1 10 10
  let cmx = -db(v(outp) - v(outn))
  let cmrrv = cmx
  set cmrrs = "$&cmrrv"
  setplot previous
  let vos = v(outp) - v(outn)
  let ep = abs(v(outp) - v(vcmref))
  let en = abs(v(outn) - v(vcmref))
  let ec = abs((v(outp) + v(outn))/2 - v(vcmref))
  if ep > 0.3 or en > 0.3 or ec > {{OP_CM_BAND}}
    let vpo = v(outp)
    let vno = v(outn)
    echo "@@! draw $&k: op point latched: the outputs are not where a working CMFB holds them (outp $&vpo V, outn $&vno V: an output more than 0.3 V, or their mean more than {{OP_CM_BAND}} V, from vcmref)"
  else
    echo "@@ draw.offset_v.$&k=$&vos"
    echo "@@ draw.cmrr_db.$&k=$cmrrs"
    alter vcp acmag=0
    alter vcn acmag=0
    alter vdd acmag=1
    ac lin 1 10 10
    let psx = -db(v(outp) - v(outn))
    let psrrv = psx
    echo "@@ draw.psrr_db.$&k=$&psrrv"
  end
  destroy all
  let k = k + 1
end
.endc
.end
