* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench floating: why the capacitor-bypass switches help
* (the baseband LPF paper, section 3, eq. 6 and Fig. 5), on the nodes the
* template names: at the {{IIP3_FC}} Hz setting (the iip3 bench's) every
* off bit's node x<i>p between its capacitor and its switch has no DC path
* but leakage. Bit 0 (off at that setting's code, its switch the single
* instance XMS0P_1 the template asks for) and bit 8 are read, without
* the bypass (cb_en at 0 V) and with it (cb_en at {{VDD}}):
*   vx0_<s>, vx8_<s>     the node's DC voltage (the op point), V
*   vcm_out              the outputs' common mode at rest, V
*   ileak0_<s>           bit 0's off switch's drain current at rest, A
*                        (positive: from the summing node into x0p)
* then, under the iip3 bench's two tones at its highest level
* ({{IIP3_PIN_TOP}} dBm each) for {{FLOAT_TREC}} s after {{IIP3_SETTLE}} s:
*   vx0_min_<s>          the lowest the node swings to, V
*   ileak0_pk_<s>        the largest magnitude of that switch's current, A
* Without the bypass the node rests near 0.1 to 0.4 V (where the off
* switch's subthreshold current from the summing node, eq. 6, meets the
* junctions' leakage and the simulator's gmin) and swings with the output
* down to and below 0 V: the switch's gate is then at or above its source
* and its current grows exponentially with the swing, into the summing
* node. With it the node rests at the output's common mode, the gate some
* 0.9 V under both terminals, and the current stays orders of magnitude
* smaller. Not graded: the datasheet shows the figures beside the IIP3
* rows (the worst corner is ss, 125 C, where leakage is largest).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.param t0={{IIP3_T0}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
Vip1 ip1 0 dc {{VCM}} sin({{VCM}} 0 {{IIP3_F1}} {{IIP3_T0}})
Vip2 inp ip1 dc 0 sin(0 0 {{IIP3_F2}} {{IIP3_T0}})
Vin1 in1 0 dc {{VCM}} sin({{VCM}} 0 {{IIP3_F1}} {{IIP3_T0}})
Vin2 inn in1 dc 0 sin(0 0 {{IIP3_F2}} {{IIP3_T0}})
Clp outp 0 {{CLOAD}}
Cln outn 0 {{CLOAD}}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vcb cb_en 0 0
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 {0.5*t0} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
let codes = vector(12)
let codes[0] = {{CODE_1}}
let codes[1] = {{CODE_2}}
let codes[2] = {{CODE_3}}
let codes[3] = {{CODE_4}}
let codes[4] = {{CODE_5}}
let codes[5] = {{CODE_6}}
let codes[6] = {{CODE_7}}
let codes[7] = {{CODE_8}}
let codes[8] = {{CODE_9}}
let codes[9] = {{CODE_10}}
let codes[10] = {{CODE_11}}
let codes[11] = {{CODE_12}}
let ks = floor({{IIP3_FC}} / {{FC_STEP}} + 0.5) - 1
let code = codes[ks]
let i = 0
dowhile i < 9
  let lv = (floor(code / 2^i) - 2 * floor(code / 2^(i+1))) * {{VDD}}
  alter vd$&i dc = $&lv
  let i = i + 1
end
let b0 = code - 2 * floor(code / 2)
let b8 = floor(code / 256)
if b0 = 1 or b8 = 1
  echo "@@! the setting's code $&code leaves bit 0 or bit 8 on: the bench reads off bits"
end
let pin = {{IIP3_PIN_TOP}}
let amp = sqrt(2 * 50 * 1e-3 * 10^(pin / 10))
let ha = amp / 2
let hn = -amp / 2
let tstop = {{IIP3_T0}} + {{IIP3_SETTLE}} + {{FLOAT_TREC}}
let tfrom = {{IIP3_T0}} + {{IIP3_SETTLE}}
let tmax = 1 / {{IIP3_F2}} / 200
save all @m.xdut.xms0p_1.msky130_fd_pr__nfet_01v8[id]
let st = 0
dowhile st < 2
  if st = 0
    set sn = "no_cb"
    alter vcb dc = 0
  else
    set sn = "cb"
    alter vcb dc = {{VDD}}
  end
  alter @vip1[sin] = [ {{VCM}} 0 {{IIP3_F1}} {{IIP3_T0}} ]
  alter @vip2[sin] = [ 0 0 {{IIP3_F2}} {{IIP3_T0}} ]
  alter @vin1[sin] = [ {{VCM}} 0 {{IIP3_F1}} {{IIP3_T0}} ]
  alter @vin2[sin] = [ 0 0 {{IIP3_F2}} {{IIP3_T0}} ]
  op
  let lchc = abs((v(outp) + v(outn))/2 - v(vcmref))
  if abs(v(outp) - v(vcmref)) > 0.3 or abs(v(outn) - v(vcmref)) > 0.3 or lchc > {{OP_CM_BAND}}
    echo "@@! op point latched: the outputs are not where a working CMFB holds them"
  else
    let vx0 = v(xdut.x0p)
    let vx8 = v(xdut.x8p)
    let vcm = (v(outp) + v(outn)) / 2
    let il = @m.xdut.xms0p_1.msky130_fd_pr__nfet_01v8[id]
    echo "@@ vx0_{$sn}=$&vx0"
    echo "@@ vx8_{$sn}=$&vx8"
    echo "@@ vcm_out=$&vcm"
    echo "@@ ileak0_{$sn}=$&il"
  end
  destroy all
  alter @vip1[sin] = [ {{VCM}} $&ha {{IIP3_F1}} {{IIP3_T0}} ]
  alter @vip2[sin] = [ 0 $&ha {{IIP3_F2}} {{IIP3_T0}} ]
  alter @vin1[sin] = [ {{VCM}} $&hn {{IIP3_F1}} {{IIP3_T0}} ]
  alter @vin2[sin] = [ 0 $&hn {{IIP3_F2}} {{IIP3_T0}} ]
  tran $&tmax $&tstop 0 $&tmax
  let ix = @m.xdut.xms0p_1.msky130_fd_pr__nfet_01v8[id]
  let ia = abs(ix)
  let vx = v(xdut.x0p)
  meas tran vmin min vx from=$&tfrom to=$&tstop
  meas tran ipk max ia from=$&tfrom to=$&tstop
  echo "@@ vx0_min_{$sn}=$&vmin"
  echo "@@ ileak0_pk_{$sn}=$&ipk"
  destroy all
  let st = st + 1
end
.endc
.end
