* known_cm_b: a behavioural fully differential follower (not a design: ideal sources, never graded by
*   the checker) whose output common mode is known, for crates/flow/tests/lab1_cm.rs to hold the
*   statistic of the slew and dm_step benches to: a higher peak of +50 mV and a lower one of -30 mV: the figure is the higher, +50 mV.
* Differential path: vd = 1000 (v(inp) - v(inn)) through one pole (1 kOhm, 1.59 nF: 100 MHz with the
*   gain), so that the unity follower settles in a few ns and makes no slew limit of its own.
* Outputs: v(outp) = v(vcmref) + v(d)/2 + v(c), v(outn) = v(vcmref) - v(d)/2 + v(c): the common mode is
*   v(vcmref) + v(c) exactly, v(c) a piecewise-linear pulse on each plateau, the first at 100-160 ns,
*   the second at 600-660 ns (between and after the edges at 20 and 520 ns, away from the bench's
*   settling windows, which see only Vod).
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
Rb ibias vss 1k
Ex x vss inp inn 1000
Rd x d 1k
Cd d vss 1.5915n
Vc c vss pwl(0 0 100n 0 110n 0.05 150n 0.05 160n 0 600n 0 610n -0.03 650n -0.03 660n 0)
Bp outp vss V=v(vcmref)+v(d)/2+v(c)
Bn outn vss V=v(vcmref)-v(d)/2+v(c)
.ends lab1_ota
