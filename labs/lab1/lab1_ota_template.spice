* Lab 1: fully differential two-stage Miller OTA with CMFB. Fill in the
* devices, keep the ports and their order.
* Grade it with: target/debug/umcheck --spec specs/lab1_ota.toml --work build/check <this file>
*
* Ports:
*   vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C and 1.98 V at -40 C)
*   ibias          the bench pushes 20 uA from vdd into this pin: put your bias diode here
*   inp inn        inputs, common mode 0.9 V
*   outp outn      outputs; the bench loads each with 2 pF
*   cmsp cmsn      your CMFB's SENSE INPUTS. Sense the output common mode here, never
*                  at outp/outn inside the subcircuit: a CM loop closed wholly inside
*                  the cell cannot be broken from its ports, and the bench's CM
*                  loop-gain probe would then see only the input common-mode path.
*                  The bench ties cmsp to outp and cmsn to outn (after its probes);
*                  in your filter you tie them straight to the outputs.
*   vcmref         the output common-mode reference (0.9 V from the bench)
*
* Rules the checker holds you to: devices of the kit only
*   sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8   W=<total um> L=<um> nf=<fingers> (no m=)
*   sky130_fd_pr__cap_mim_m3_1                          W=<um> L=<um> MF=1 m=1
*   sky130_fd_pr__res_high_po_0p35 (0p69, 1p41, 2p85, 5p73)  three pins (a b substrate) L=<um>
* no ideal elements, no .include, .lib or .control lines (the bench brings the
* models and the analyses).
*
* How the benches reach the operating point, and what the start-up row checks:
* every bench but start-up solves its DC operating point from a nodeset on the
* output ports (vcmref); if the outputs' mean still lands more than 0.1 V from
* vcmref (a latched state: outputs at a rail, pair or CMFB off), it solves again
* with a DC helper on the outputs that carries no current within 0.1 V of vcmref and
* rules out every state beyond (benches/common/dc_cm_helper.sp). So your other
* rows are graded at your circuit's intended op point even if it could latch;
* a state still latched is reported as such and gives no figure. The start-up
* row alone judges the plain connection: vdd and ibias ramp from 0 in 1 us,
* every node starts at 0 V, no nodeset, no helper, and the output common-mode
* error after 10 us must be under 50 mV. A fully differential OTA in unity
* feedback has a second, latched state, so give it start-up help.
*
* Sense the MEAN of the outputs, with equal weights: the row vocm_slew grades the
* output common mode while the differential output moves (slew.sp's 0.8 V step in
* unity follower): at most 0.1 V from vcmref over the whole step. A CMFB that
* senses one output, or the two with unequal weights, moves the common mode with
* the differential signal; no row at rest or under a small step sees it, this one
* fails it.
*
* Size it from the hand-out: crates/cells/src/lab1_ota/sizing.rs (GBW from the
* integrator error, baseband LPF paper eq. 7; noise, its eq. 8; gm/ID from benches/gmid/tables).
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* bias
* XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* first stage: nfet pair, pfet loads (gates from your CMFB), tail
* XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM3 d1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM4 d2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* second stage and Miller compensation with nulling resistors
* XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XCC1 outp z1 sky130_fd_pr__cap_mim_m3_1 W=? L=? MF=1 m=1
* XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=?
* XCC2 outn z2 sky130_fd_pr__cap_mim_m3_1 W=? L=? MF=1 m=1
* CMFB: sense cmsp/cmsn (resistors to a CM node, or a pair), compare with vcmref,
* drive the load gates (cmfb) or a share of the tail
.ends lab1_ota
