* Spine lab: five-transistor OTA. Fill in the devices, keep the ports.
* Grade it with: target/debug/umcheck --spec specs/ota5t.toml --work build/check <this file>
* Rules the checker holds you to: devices of the kit only (sky130_fd_pr__nfet_01v8,
* sky130_fd_pr__pfet_01v8), size them as W=<total> L=<l> nf=<fingers>; no .include,
* .lib or .control lines (the bench brings the models and the analyses).
* The bench drives ibias with 10 uA from vdd, holds the inputs at 0.9 V and loads
* out with 2 pF.
.subckt ota5t vdd vss ibias inp inn out
* XM1 x    inp   tail vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM2 out  inn   tail vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM3 x    x     vdd  vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM4 out  x     vdd  vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM5 tail ibias vss  vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
.ends ota5t
