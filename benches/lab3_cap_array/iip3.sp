* ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en
* lab3_cap_array bench iip3: the section's in-band IIP3 from a two-tone
* transient, without and with the capacitor-bypass switches (cb_en at 0 V,
* then at {{VDD}}), in one ngspice process. The baseband LPF paper's
* conditions (section 3 and section 6, Fig. 11): the {{IIP3_FC}} Hz setting
* (its code from the table's codes), 0 dB gain, two in-band tones of equal
* power at {{IIP3_F1}} and {{IIP3_F2}} Hz, differential (half on each input,
* in anti-phase, around {{VCM}}); the third-order products at 2 f1 - f2
* and 2 f2 - f1 fall in band too.
*
* Levels: {{IIP3_NLEVELS}} levels of each tone's power, the highest
* {{IIP3_PIN_TOP}} dBm, each {{IIP3_STEP_DB}} dB under the one above. A
* tone's power is that of its differential peak amplitude A into 50 ohm,
* P = 10 log10(A^2 / (2 x 50 ohm) / 1 mW), as RF benches state IIP3; the
* output's tones and products are read on the same scale (the section's
* gain is 0 dB).
*
* The spectrum: ngspice's fft of v(outp) - v(outn). The tones start at
* {{IIP3_T0}} s (the DC helper, where needed, ramped off before); the
* record starts {{IIP3_SETTLE}} s later (some 20 time constants of the
* section) and holds {{IIP3_PERIODS}} periods of 1 / (f2 - f1) in
* {{IIP3_NFFT}} samples: every tone and product is a whole number of
* cycles in it (coherent sampling), so the window is rectangular
* (specwindow none) and nothing leaks from one bin to another. The
* resolution is (f2 - f1) / {{IIP3_PERIODS}}: the bins between the
* multiples of f2 - f1 hold no product of the tones at all, and their
* largest magnitude up to 25 (f2 - f1) is the floor each product is held
* against. The simulator lands on every sample (a pulse source on its own
* resistor puts a breakpoint at each; tmax the sample interval), so
* `linearize` reads computed points; the run ends a hundredth of a sample
* past the last one (at the very end of a run ngspice's last point is not
* one: a record ending there had a floor 120 dB higher). Tolerances:
* reltol {{IIP3_RELTOL}}, trtol {{IIP3_TRTOL}} (the time step held to a
* far smaller local error than ngspice's default 7; reltol stays where the
* operating point converges: at 3e-5 and tighter the no-bypass array's
* floating nodes, whose leakage is picoamperes, leave every stepping
* method failing and ngspice goes on from wherever the last attempt left
* them).
*
* Per state s (no_cb: cb_en low; cb: cb_en high) and level j (0 the
* lowest) it prints pin_dbm_<s>_<j>; each side's single-level figure
* Pin + (P(tone) - P(product)) / 2, iip3_lo_<s>_<j> (f1 with 2 f1 - f2)
* and iip3_hi_<s>_<j> (f2 with 2 f2 - f1); on the worse side (the lower
* figure) fund_dbm_<s>_<j>, im3_dbm_<s>_<j> and iip3_1l_<s>_<j>; the two
* sides' mean power of the tones and of the products, fundm_dbm_<s>_<j>
* and im3m_dbm_<s>_<j> (the upper and lower products differ by a few dB
* where two mechanisms add with different phases: their mean is what the
* slope is held on); floor_dbm_<s>_<j>. Then:
*   iip3_<s>_dbm   method 1: the highest pair of adjacent levels whose mean
*                  products stand {{IIP3_FLOOR_DB}} dB over the floor at the
*                  lower level, rise 3 dB per dB within {{IIP3_SLOPE_TOL}}
*                  and whose mean tones rise 1 within 0.05: the
*                  single-level formula at the pair's upper level
*                  (iip3_pin_<s>_dbm), the worse side; im3_slope_<s>,
*                  fund_slope_<s> and floor_margin_<s>_db of that pair. No
*                  such pair: no figure (a bench error).
*   iip3x_<s>_dbm  method 2: the power sweep's extrapolation: lines of
*                  slope 1 and 3 fitted by least squares to the mean tone
*                  and the mean product at every level up to method 1's
*                  whose products stand over the floor (iip3x_levels_<s>
*                  of them), where they cross
* and the rows' keys iip3_no_cb_dbm, iip3_cb_dbm and iip3_gain_db (cb
* less no_cb).
{{LIB}}
{{DUT}}
.option temp={{TEMP}}
.option reltol={{IIP3_RELTOL}} trtol={{IIP3_TRTOL}}
.param t0={{IIP3_T0}}
Vdd vdd 0 {{VDD}}
Vss vss 0 0
Ib vdd ibias {{IBIAS}}
Vref vcmref 0 {{VOCM}}
* each input: the common mode, then tone 1, then tone 2 in series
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
* breakpoints on every sample instant (its own node, nothing of the DUT's)
Vbk bk 0 pulse(0 1 0 1n 1n 1n 1)
Rbk bk 0 1k
Xdut {{PORTS}} {{SUBCKT}}
.include "{{COMMON}}/dc_cm_helper.sp"
{{HELPER}}Ven hen 0 dc 1 pwl(0 1 {0.5*t0} 0)
{{HELPER}}Xcmh outp outn vcmref hen dc_cm_helper db={{OP_CM_BAND}}
.nodeset v(outp)={{VOCM}} v(outn)={{VOCM}}
.control
set specwindow=none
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
$ the record: whole periods of f2 - f1, a whole number of samples from 0
let fd = {{IIP3_F2}} - {{IIP3_F1}}
let trec = {{IIP3_PERIODS}} / fd
let n = {{IIP3_NFFT}}
let dt = trec / n
let tstart = ceil(({{IIP3_T0}} + {{IIP3_SETTLE}}) / dt) * dt
$ a hundredth of a sample past the last: linearize then reads N computed
$ points (at the very end of a run the last point is not one)
let tstop = tstart + trec - dt + dt / 100
let dtb = dt
let bkw = dt / 2 - 2n
alter @vbk[pulse] = [ 0 1 0 1n 1n $&bkw $&dtb ]
$ the bins (index = frequency x trec) of the tones and the products
let b1 = floor({{IIP3_F1}} * trec + 0.5)
let b2 = floor({{IIP3_F2}} * trec + 0.5)
let bl = 2 * b1 - b2
let bh = 2 * b2 - b1
let bd = floor(fd * trec + 0.5)
let nlev = {{IIP3_NLEVELS}}
let pins = vector(nlev)
let fl = vector(nlev)
let fh = vector(nlev)
let ql = vector(nlev)
let qh = vector(nlev)
let flo = vector(nlev)
let fm = vector(nlev)
let qm = vector(nlev)
let latched = 0
let st = 0
dowhile st < 2
  if st = 0
    set sn = "no_cb"
    alter vcb dc = 0
  else
    set sn = "cb"
    alter vcb dc = {{VDD}}
  end
  let ok = 1
  let j = 0
  dowhile j < nlev
    $ level j: the lowest first; the tone's amplitude on each input is A / 2
    let pin = {{IIP3_PIN_TOP}} - (nlev - 1 - j) * {{IIP3_STEP_DB}}
    let pins[j] = pin
    let amp = sqrt(2 * 50 * 1e-3 * 10^(pin / 10))
    let ha = amp / 2
    let hn = -amp / 2
    alter @vip1[sin] = [ {{VCM}} $&ha {{IIP3_F1}} {{IIP3_T0}} ]
    alter @vip2[sin] = [ 0 $&ha {{IIP3_F2}} {{IIP3_T0}} ]
    alter @vin1[sin] = [ {{VCM}} $&hn {{IIP3_F1}} {{IIP3_T0}} ]
    alter @vin2[sin] = [ 0 $&hn {{IIP3_F2}} {{IIP3_T0}} ]
    if st = 0 and j = 0
      $ the op point once: the outputs where a working CMFB holds them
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
      tran $&dt $&tstop $&tstart $&dt
      let vod = v(outp) - v(outn)
      linearize vod
      fft vod
      let m = mag(vod)
      let a1 = m[b1]
      let a2 = m[b2]
      let al = m[bl]
      let ah = m[bh]
      let fl[j] = 10 * log10(a1^2 / 100 / 1e-3)
      let fh[j] = 10 * log10(a2^2 / 100 / 1e-3)
      let ql[j] = 10 * log10(al^2 / 100 / 1e-3 + 1e-300)
      let qh[j] = 10 * log10(ah^2 / 100 / 1e-3 + 1e-300)
      $ the floor: the bins between the multiples of f2 - f1, below 25 (f2 - f1)
      let fmax = 0
      let k = 1
      dowhile k < 25 * bd
        if k - bd * floor(k / bd) > 0
          let mk = m[k]
          if mk > fmax
            let fmax = mk
          end
        end
        let k = k + 1
      end
      let flo[j] = 10 * log10(fmax^2 / 100 / 1e-3 + 1e-300)
      $ the two sides' mean power: the tones' and the products'
      let fm[j] = 10 * log10((a1^2 + a2^2) / 2 / 100 / 1e-3)
      let qm[j] = 10 * log10((al^2 + ah^2) / 2 / 100 / 1e-3 + 1e-300)
      $ the single-level figure of each side; the worse is this level's
      let il = pin + (fl[j] - ql[j]) / 2
      let ih = pin + (fh[j] - qh[j]) / 2
      let fj = fl[j]
      let qj = ql[j]
      let ij = il
      if ih < il
        let fj = fh[j]
        let qj = qh[j]
        let ij = ih
      end
      let fdb = flo[j]
      echo "@@ pin_dbm_{$sn}_$&j=$&pin"
      echo "@@ fund_dbm_{$sn}_$&j=$&fj"
      echo "@@ im3_dbm_{$sn}_$&j=$&qj"
      echo "@@ floor_dbm_{$sn}_$&j=$&fdb"
      echo "@@ iip3_1l_{$sn}_$&j=$&ij"
      echo "@@ iip3_lo_{$sn}_$&j=$&il"
      echo "@@ iip3_hi_{$sn}_$&j=$&ih"
      let fmj = fm[j]
      let qmj = qm[j]
      echo "@@ fundm_dbm_{$sn}_$&j=$&fmj"
      echo "@@ im3m_dbm_{$sn}_$&j=$&qmj"
      destroy all
    else
      let ok = 0
    end
    let j = j + 1
  end
  let found = 0
  if ok = 1
    $ method 1: the highest pair of adjacent levels whose products (the
    $ two sides' mean power) stand over the floor at the lower level and
    $ rise 3:1 (the tones 1:1); the figure is the single-level formula at
    $ the pair's upper level, on the worse side
    let jf = -1
    let jj = nlev - 1
    dowhile jj > 0 and found = 0
      let pa = pins[jj] - pins[jj - 1]
      let sq = (qm[jj] - qm[jj - 1]) / pa
      let sf = (fm[jj] - fm[jj - 1]) / pa
      let mq = qm[jj - 1] - flo[jj - 1]
      if abs(sq - 3) <= {{IIP3_SLOPE_TOL}} and abs(sf - 1) <= 0.05 and mq >= {{IIP3_FLOOR_DB}}
        let found = 1
        let jf = jj
        let il = pins[jj] + (fl[jj] - ql[jj]) / 2
        let ih = pins[jj] + (fh[jj] - qh[jj]) / 2
        let i3 = il
        if ih < il
          let i3 = ih
        end
        let pat = pins[jj]
        echo "@@ im3_slope_{$sn}=$&sq"
        echo "@@ fund_slope_{$sn}=$&sf"
        echo "@@ iip3_pin_{$sn}_dbm=$&pat"
        echo "@@ floor_margin_{$sn}_db=$&mq"
      end
      let jj = jj - 1
    end
    $ method 2: the power sweep's extrapolation: lines of slope 1 (the
    $ tones) and 3 (the products), the two sides' mean power, fitted by
    $ least squares to every level up to method 1's whose products stand
    $ over the floor (every level, where method 1 found none): where
    $ they cross
    let jtop = jf
    if jf < 0
      let jtop = nlev - 1
    end
    let sx = 0
    let nx = 0
    let j = 0
    dowhile j <= jtop
      if qm[j] - flo[j] >= {{IIP3_FLOOR_DB}}
        let sx = sx + pins[j] + (fm[j] - qm[j]) / 2
        let nx = nx + 1
      end
      let j = j + 1
    end
    if nx > 0
      let ix = sx / nx
      echo "@@ iip3x_{$sn}_dbm=$&ix"
      echo "@@ iip3x_levels_{$sn}=$&nx"
    end
    if found = 0
      echo "@@! {$sn}: no two adjacent levels whose third-order products stand {{IIP3_FLOOR_DB}} dB over the spectrum's floor and rise 3 dB per dB within {{IIP3_SLOPE_TOL}} (the tones 1 within 0.05): no intercept read"
    else
      echo "@@ iip3_{$sn}_dbm=$&i3"
      if st = 0
        let inocb = i3
        echo "@@ iip3_no_cb_dbm=$&i3"
      else
        echo "@@ iip3_cb_dbm=$&i3"
        if exists_nocb = 1
          let gain = i3 - inocb
          echo "@@ iip3_gain_db=$&gain"
        end
      end
    end
  end
  if st = 0
    let exists_nocb = found
  end
  let st = st + 1
end
.endc
.end
