# gm/ID tables of the sky130 1.8 V fets

`tables/nfet_01v8.csv` and `tables/pfet_01v8.csv` hold the kit's
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` characterised for
sizing by gm/ID. Each file covers 7 lengths (0.15, 0.3, 0.5, 1, 1.5, 2, 4 um; 0.3 and 1.5 are lengths lab1_ota uses) x 3 corner
sections (tt, ss, ff of the combined library) x 3 temperatures (-40, 27,
125 C): 63 sweeps of 15 to 24 points each, one row per point:

| column | meaning |
|---|---|
| `corner`, `temp_c`, `l_um` | the sweep |
| `vds` | \|Vds\| = 0.6 V everywhere |
| `vgs` | Vgs of the nfet, Vsg of the pfet (V); below 0 only where weak inversion lies past zero bias (the short pfet at ff and 125 C conducts about 10 nA/um at Vgs = 0) |
| `id_per_w` | \|Id\| / W (A/um), W the total width |
| `gm_id` | gm/ID (1/V) |
| `gm_gds` | intrinsic gain gm/gds |
| `ft_hz` | gm / (2 pi Cgg) (Hz), Cgg the total gate capacitance |
| `gamma` | channel thermal noise S_id / (4 k T gm) |
| `vth` | \|Vth\| the model reports at the point (V) |

Device: W = 10 um total, nf = 2 (5 um fingers), written `W=10 L=<l> nf=2`;
source and body at 0 (Vsb = 0, so no body effect: the OTA's input pair sits
at Vsb of about 0.25 V, where the nfet's Vth is 55 mV (L = 0.5) to 60 mV
(L = 1) higher, measured at tt 27 C). Both devices'
smallest length is 0.15 um: it is the first L bin of both models (lmin =
0.15 um).

## How they are made

    target/debug/gmid generate --out benches/gmid/tables --work build/gmid --jobs 3

(`cargo build -p gmid` first; `--jobs` is the number of ngspice processes at
once, clamped to the cores; 126 runs take about 2.5 minutes at 4.) Each run
fills `sweep.sp` for one device, L, corner and temperature, in its own folder
`build/gmid/<device>/<corner>/t<temp>/l<L>/` with the kit's `.spiceinit`,
and runs `ngspice -b deck.cir` with the kit's combined library. `gmid facts`
prints the summary below from the tables; `gmid lookup --device nfet
--corner tt --temp 27 --l 1 --gm-id 15` answers one look-up.
`crates/gmid/tests/regenerate.rs` runs two sweeps again (nfet tt 27 C L=1,
pfet ss 125 C L=0.5) and requires every point to equal the committed one to
print precision (6 significant digits).

The bench: a dc sweep of the gate (5 mV steps, from 0.4 V past the source to
1.8 V) finds the gate voltage of each target gm/ID (28, 26, 25 ... 20, 19 ...
4) by linear interpolation, searching forward from the gm/ID maximum; targets
above 0.98 of the maximum are skipped. At each point it runs op (gm, gds, id,
vth), a 1 MHz AC analysis for Cgg (gate current with drain, source and body
at AC ground: overlap and fringe included, which BSIM4's op-point `cgg`
leaves out: 40.6 against 45.5 fF on the 10/1 nfet at Vgs = 0.5 V) and a
noise analysis at 1, 10 and 100 MHz with per-device sub-items.

## Why |Vds| = 0.6 V

That is where the devices of the fully differential Miller OTA sit: with an
nfet input pair at 0.9 V input common mode the pair's source is near 0.25 V
and its drain near VDD - |Vgs,p| = 0.8 V at the 1.62 V corner, so its |Vds|
is about 0.55 V; the second stage sees about 0.9 V, where gm/gds is only
higher. At gm/ID 6 to 4 the nfet's Vdsat is 0.25 to 0.35 V (L = 1, tt
27 C), so 0.6 V leaves it in saturation with little margin and gm/gds falls
there (41 at gm/ID 4, L = 1) faster than it would at 0.9 V.

## Where gamma is measured

gamma = S(`.id`) / (4 k T gm) at 10 MHz, where `.id` is ngspice's per-device
sub-item of the channel thermal noise alone (flicker is `.1overf`, the body
resistances `.rb*`). The sub-item is white: its 100 MHz over 1 MHz ratio is 1
to within 1e-5 at every point of every sweep, and the generator refuses a run
where it differs by more than 2 %. The total drain noise is not clean at any
useful frequency: the flicker share of the total at 10 MHz reaches 97 % on
the nfet (short, strong inversion) and 22 % on the pfet, and stays above 20 %
at 1 GHz on a 0.15 um nfet, so gamma from the total noise would be wrong.

## Measured facts (from `gmid facts`)

gamma, over every corner and temperature:

| device | L (um) | gm/ID 4 to 10 | 10 to 16 | 16 to 20 | above 20 |
|---|---|---|---|---|---|
| nfet | 0.15 | 1.11 to 1.73 | 1.14 to 1.71 | 1.11 to 1.53 | 1.10 to 1.36 |
| nfet | 0.5 | 1.76 to 2.14 | 1.76 to 2.12 | 1.32 to 1.84 | 1.17 to 1.61 |
| nfet | 1 | 1.99 to 2.26 | 1.90 to 2.22 | 1.32 to 1.96 | 1.23 to 1.74 |
| nfet | 2 | 2.05 to 2.47 | 2.07 to 2.42 | 1.35 to 2.12 | 1.32 to 1.93 |
| nfet | 4 | 1.96 to 2.39 | 2.01 to 2.35 | 1.30 to 2.04 | 1.27 to 1.85 |
| pfet | 0.15 | 1.04 to 1.41 | 0.48 to 1.19 | 0.46 to 1.10 | 0.09 to 0.93 |
| pfet | 0.5 | 0.98 to 1.09 | 0.61 to 1.00 | 0.49 to 0.91 | 0.43 to 0.80 |
| pfet | 1 | 1.01 to 1.47 | 0.63 to 1.05 | 0.51 to 0.96 | 0.44 to 0.79 |
| pfet | 2 | 0.91 to 1.04 | 0.54 to 0.94 | 0.44 to 0.87 | 0.40 to 0.77 |
| pfet | 4 | 0.88 to 0.99 | 0.54 to 0.91 | 0.44 to 0.84 | 0.38 to 0.74 |

The notes' figure holds for the nfet: at L >= 0.5 um in moderate and strong
inversion gamma is 1.8 to 2.5 (2.00 at tt 27 C, L = 1, gm/ID 15), about three
times the long-channel 2/3; even in weak inversion it is 1.2 to 1.7, twice
the shot-noise value n/2. The pfet's is about 1 in strong inversion, 0.6 to
0.9 in moderate, and falls toward 0.1 in deep weak inversion, below shot
noise: a property of the model's holistic thermal-noise form (tnoimod = 1),
not of silicon. For the OTA: budget the nfet input pair's thermal noise with
gamma = 2.0 to 2.2, not 2/3.

|Vth| (V) at L = 0.5 and 1 um (at gm/ID 15; it moves by at most 1 mV
along these sweeps):

| device | L | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet | 0.5 | 0.690 | 0.629 | 0.539 | 0.706 | 0.645 | 0.555 | 0.675 | 0.613 | 0.523 |
| nfet | 1 | 0.650 | 0.589 | 0.501 | 0.665 | 0.604 | 0.516 | 0.635 | 0.575 | 0.487 |
| pfet | 0.5 | 1.096 | 0.983 | 0.819 | 1.111 | 0.998 | 0.835 | 1.081 | 0.968 | 0.803 |
| pfet | 1 | 1.127 | 1.022 | 0.869 | 1.138 | 1.034 | 0.881 | 1.115 | 1.010 | 0.857 |

Temperature moves Vth more than the corner does (-40 to 125 C: about 150 mV
on the nfet, 280 mV on the pfet; ss to ff: about 30 mV). The nfet shows the
halo's reverse short-channel rise (0.708 V at L = 0.15 against 0.536 V at 4
um, tt 27 C).

Intrinsic gain gm/gds at gm/ID 15 (|Vds| = 0.6 V):

| device | corner | L=0.15 | L=0.5 | L=1 | L=2 | L=4 |
|---|---|---|---|---|---|---|
| nfet | tt 27 C | 18 | 106 | 152 | 179 | 283 |
| nfet | ss 125 C | 23 | 114 | 149 | 172 | 273 |
| nfet | ff -40 C | 11 | 95 | 147 | 172 | 272 |
| pfet | tt 27 C | 8 | 114 | 364 | 519 | 1370 |
| pfet | ss 125 C | 12 | 118 | 360 | 463 | 1295 |
| pfet | ff -40 C | 6 | 107 | 356 | 521 | 1351 |

id/W (A/um) at tt 27 C:

| device | gm/ID | L=0.15 | L=0.5 | L=1 | L=2 | L=4 |
|---|---|---|---|---|---|---|
| nfet | 10 | 26.8u | 8.68u | 4.43u | 2.44u | 1.16u |
| nfet | 15 | 7.89u | 2.94u | 1.53u | 0.900u | 0.423u |
| pfet | 10 | 5.07u | 2.20u | 1.15u | 0.564u | 0.279u |
| pfet | 15 | 2.0n (plateau edge) | 0.527u | 0.271u | 0.145u | 0.068u |

nfet at gm/ID 15, tt 27 C: |Vgs| 0.754 / 0.712 / 0.683 / 0.670 / 0.651 V and
fT 15.7 G / 2.32 G / 638 M / 196 M / 47 M Hz for L = 0.15 / 0.5 / 1 / 2 / 4 um.
At ss 125 C |Vgs| is 85 to 105 mV lower and fT 0.44 to 0.49 times the tt
27 C value (0.27 at L = 0.15); at ff -40 C |Vgs| is about 50 mV higher (L >=
0.5 um).

## The pfet's gm/ID plateau, and what the reader does about it

On the pfet gm/ID does not fall steadily with Vsg: it flattens near 17 to
18 between Vsg of about 0.8 and 0.95 V (tt 27 C, L = 0.5: gm/ID 18 at
0.805 V and 13.7 nA/um, 17 at 0.947 V and 160 nA/um), and in 27 of the 45
pfet sweeps it rises again before falling: at L = 0.5 to 4 um at -40 C (by
0.7 to 1.2, near gm/ID 20 to 22), at L = 2 and 4 um at 27 C (by 0.06 to
0.08, near 17 to 18), and on the 0.15 um pfet at every corner and
temperature (by up to 2.1). Over such a stretch a gm/ID does not fix the
bias: the 0.15 um pfet at -40 C goes from gm/ID 18 to 17 over 0.44 V while
its current rises 3000 times. No nfet sweep does this.

The table keeps gm/ID strictly falling (the bench steps over a rise), and
`Sweep::at` refuses a look-up between two points more than 0.15 V apart in
vgs, saying where the stretch is. With these targets that refuses exactly
the steps of the 27 sweeps with a rise (all above 0.17 V); the widest step
of any other sweep is 0.138 V (the nfet in weak inversion at 125 C). Every
pfet look-up at L >= 0.5 um and gm/ID 16 or below is answered, at every
corner and temperature: size the OTA's pfet loads and second stage there.

## Reading the tables

`gmid::Table::load(path)`, then `table.at(corner, temp_c, l_um, gm_id)` for
a `Point` (vgs, id/W, gm/gds, fT, gamma, vth). Interpolation is linear in
gm/ID between the two points of the sweep around it, in log for id/W and fT
(they span decades; a straight line between two weak-inversion points
overstates the middle by tens of percent). Corner, temperature and L must be
ones the table holds: nothing is interpolated between sweeps, because id/W,
gm/gds and Vth are not linear in L and the model's bins meet at 0.5, 1, 2
and 4 um. For another length, regenerate:
`gmid generate --lengths 0.15,0.5,0.75,1,2,4`. A gm/ID outside the sweep is
an error, never an extrapolation.
