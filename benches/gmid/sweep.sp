* gm/ID sweep of one sky130 MOSFET: one device, one L, one corner section,
* one temperature. Filled and run by crates/gmid (`gmid generate`).
* ports: (none: a device bench; the DUT is the kit's own subcircuit)
*
* Device: {{MODEL}} W={{W}} (total, um) L={{L}} nf={{NF}}, source and body
* at 0 (Vsb = 0: no body effect in the table), drain held at {{VD}} V,
* gate swept from {{VGSTART}} to {{VGEND}} V in {{VGSTEP}} V steps. The sweep
* starts past 0 (gate beyond the source) because a short pfet at ff and
* 125 C conducts 10 nA/um at Vgs = 0: its weak inversion lies beyond it.
*
* Why |Vds| = {{VDS}} V: that is where the devices of the 1.8 V fully
* differential Miller OTA sit. Its nfet input pair at 0.9 V input common
* mode has its source near 0.25 V and its drain near VDD - |Vgs,p| = 0.8 V at
* the 1.62 V corner, so |Vds| ~ 0.55 V; the second stage's devices see about
* 0.9 V, where gm/gds is only higher.
*
* Points: the dc sweep finds, for each target gm/ID of
* [{{TARGETS}}] (descending), the gate voltage by linear interpolation,
* searching only above the sweep's gm/ID maximum and only forward, so vgs
* rises and gm/ID falls along the points. A target above 0.98 of the maximum
* (not reached at this temperature and length) or not reached by the end of
* the sweep is skipped. At each point: op (gm, gds, id, vth); a 1 MHz AC
* analysis for Cgg from the gate current with drain, source and body at AC
* ground (the total gate capacitance with overlap and fringe, which BSIM4's
* op-point cgg leaves out); a noise analysis at 1, 10 and 100 MHz with
* per-device sub-items.
*
* gamma = S_id(.id) / (4 k T gm) at 10 MHz. The `.id` sub-item is the channel
* thermal noise alone (flicker is `.1overf`, the body resistances `.rb*`),
* white in this model: `idflat` = S(.id, 100 MHz) / S(.id, 1 MHz) checks it.
* The total drain noise is not clean anywhere useful: on a short nfet the
* flicker share stays above 20 % even at 1 GHz. `flshare` is the flicker
* share of the total at 10 MHz, for the record.
*
* Results: @@ gmax (the sweep's largest gm/ID), @@ hump (the largest rise of
* gm/ID with vgs after its maximum: 0 where gm/ID falls monotonically),
* @@ npts, and per point i: @@ pt.<q>.<i> for q in vgs idw gmid gmgds ft
* gamma vth idflat flshare. vgs is {{POL}} times Vgs (Vgs of an nfet, Vsg
* of a pfet; below 0 only where weak inversion lies beyond Vgs = 0), vth is
* |Vth|; idw is |Id|/W in A/um with W the total width; ft = gm/(2 pi Cgg)
* in Hz.

{{LIB}}
.temp {{TEMP}}

Vd d 0 dc {{VD}}
Vg g 0 dc 0 ac 1
Xm1 d g 0 0 {{MODEL}} W={{W}} L={{L}} nf={{NF}}
* the drain current as a voltage (1 V per A): the noise output
Hi n 0 Vd 1

.control
* loop vectors live in the const plot, seen from every plot; a vector
* that exists there is updated there by let, whichever plot is current
setplot const
let gms = 0
let vsw = 0
let kb = 1.380649e-23
let tk = {{TEMP}} + 273.15
let n = 0
let j = 0
let jmax = 0
let gmax = 0
let rmin = 0
let hump = 0
let nt = 0
let np = 0
let k = 0
let g1 = 0
let g2 = 0
let v1 = 0
let v2 = 0
let ip = 0
let vgate = 0
let vgs = 0
let idd = 0
let gm = 0
let gds = 0
let vth = 0
let idw = 0
let gmid = 0
let gmgds = 0
let cgg = 0
let ft = 0
let sid = 0
let sfl = 0
let stot = 0
let gamma = 0
let idflat = 0
let flshare = 0
compose tg values {{TARGETS}}
let nt = length(tg)
let vpt = vector(nt)

save g @m.xm1.m{{MODEL}}[gm] @m.xm1.m{{MODEL}}[id]
dc vg {{VGSTART}} {{VGEND}} {{VGSTEP}}
let vsw = {{POL}}*v(g)
let gms = @m.xm1.m{{MODEL}}[gm]/abs(@m.xm1.m{{MODEL}}[id])
setplot const
let n = length(gms)
let j = 0
dowhile j < n
  if gms[j] > gms[jmax]
    let jmax = j
  end
  let j = j + 1
end
let gmax = gms[jmax]
echo "@@ gmax=$&gmax"
let rmin = gmax
let j = jmax
dowhile j < n
  if gms[j] < rmin
    let rmin = gms[j]
  end
  if gms[j] - rmin > hump
    let hump = gms[j] - rmin
  end
  let j = j + 1
end
echo "@@ hump=$&hump"
* gate voltages of the targets (descending), found above the maximum
let j = jmax + 1
dowhile k < nt
  if tg[k] <= 0.98*gmax
    dowhile j < n
      if gms[j] <= tg[k]
        break
      end
      let j = j + 1
    end
    if j < n
      let g1 = gms[j-1]
      let g2 = gms[j]
      let v1 = vsw[j-1]
      let v2 = vsw[j]
      let vpt[np] = v1 + (tg[k]-g1)*(v2-v1)/(g2-g1)
      let np = np + 1
    end
  end
  let k = k + 1
end
echo "@@ npts=$&np"
* the noise analysis needs its per-device vectors: no save filter from here
delete all
dowhile ip < np
  let vgs = vpt[ip]
  let vgate = {{POL}}*vgs
  alter vg dc = vgate
  op
  let idd = abs(@m.xm1.m{{MODEL}}[id])
  let gm = @m.xm1.m{{MODEL}}[gm]
  let gds = @m.xm1.m{{MODEL}}[gds]
  let vth = abs(@m.xm1.m{{MODEL}}[vth])
  destroy $curplot
  let idw = idd/{{W}}
  let gmid = gm/idd
  let gmgds = gm/gds
  ac lin 1 1e6 1e6
  let cgg = abs(imag(i(vg)))/(2*pi*1e6)
  destroy $curplot
  let ft = gm/(2*pi*cgg)
  noise v(n) vg dec 1 1e6 1e8 1
  destroy $curplot
  let sid = onoise.m.xm1.m{{MODEL}}.id^2
  let sfl = onoise.m.xm1.m{{MODEL}}.1overf^2
  let stot = onoise_spectrum^2
  destroy $curplot
  let gamma = sid[1]/(4*kb*tk*gm)
  let idflat = sid[2]/sid[0]
  let flshare = sfl[1]/stot[1]
  echo "@@ pt.vgs.$&ip=$&vgs"
  echo "@@ pt.idw.$&ip=$&idw"
  echo "@@ pt.gmid.$&ip=$&gmid"
  echo "@@ pt.gmgds.$&ip=$&gmgds"
  echo "@@ pt.ft.$&ip=$&ft"
  echo "@@ pt.gamma.$&ip=$&gamma"
  echo "@@ pt.vth.$&ip=$&vth"
  echo "@@ pt.idflat.$&ip=$&idflat"
  echo "@@ pt.flshare.$&ip=$&flshare"
  let ip = ip + 1
end
.endc
.end
