# lacmix design notes

These notes record each design failure of lacmix with its cause and its
fix. Every figure names the run that made it (command, corner and netlist).

## 1. Transconductor (lacmix_gm, input match, fold inductors)

**The drain current was 1.04 mA a side, not 0.8 mA, with a 1:20 width
replica.** At L = 0.13 um, drain-induced barrier lowering makes each M1
finger, whose drain is near VDD, carry about 19 % more than the
diode-connected replica, whose drain sits at Vgs. The replica is now one
finger of M1's 3.2 um unit beside 17 M1 fingers (1:20 in current, 1:17 in
width), which gives 0.809 mA at tt (`signoff sim signoff/lacmix.toml gm_ac
--corner tt`, schematic). The same effect makes M1's current follow VDD,
with 0.722 mA at ss_cold and 0.907 mA at ff_hot.

**The gate feed settled in 0.203 us at tt** with 3 pF DC-block capacitors
and 3 kohm feed resistors, over the gate feed's wake-up budget of 0.2 us.
The 40 uA of IGM had to charge about 8 pF of gate capacitance, and the
replica's 1/gm tail followed. The fix was 2 pF block capacitors and a
2 kohm feed, with the gate-source capacitor raised from 0.9 to 1.1 pF to
re-centre the match. The feed then settles in 0.150 us at tt and 0.181 us
at worst (`gm_tran`, all five corners, schematic).

**The first match gave Gm_eff = 11.5 mS**, so 0.76 of the quad source
node's DC would flow as RF peak current at -14 dBm. The larger gate-source
capacitor lowers Q_in to 1.1, which gives Gm_eff = 10.4 mS and a share of
0.67. That share is still over the plan's 0.5 (see the compression row).

**A settling measure with `cross=last` failed** where the waveform had no
overshoot, and the bench then gave no figure. Settling is now found by a
vector test in the control section.

## 2. Quad, IF load and OTA (lacmix_quad, lacmix_ifload, lacmix_ota)

**The common-mode loop had 1.6 dB of loop gain**, because the 10 um OTA
input pair ran in moderate inversion. A 40 um / 0.5 um pair in weak
inversion and an output mirror ratio B = 6 raised it to 2.9-4.8 dB over the
corners (`signoff sim signoff/lacmix.toml quad_cmloop --corner C`,
schematic). The loop gain stays low by construction. The VG node is the
replica's 1/gm, so the open-loop common mode is set mostly by the replica,
as the next note shows.

**A replica with its gate on VG cannot follow the running LO.** The
switches' mean current rises several times with a 0.35 V LO swing on a
0.56 V Vsg, and the weak loop cannot take that back. The replicas MR1 and
MR2 now sit on the switch gate nodes GP and GN, diode-connected at DC
through the gate resistors, so they see the LO as the switches do. At tt, VG
rises from 0.43 V with the LO static to 0.60 V with the LO running, and the
IF common mode stays at 0.346 V (`quad_tran`, tt, schematic).

**The OTA drew 108 uA with B = 7**, because the mirrors run above their
ratio. With B = 6 it draws 92 uA at tt.

**The loop crossed at 10.5 MHz at ff_cold with 10 pF on VG.** With 12 pF
(two 6 pF cmim) it crosses at 3.4-7.0 MHz over the corners.

**The OTA leaked 0.27 uA in power-down at ff_hot**, through MP6 into VG.
MPD3 now pulls the output mirror's gate to VDD. The 0.22 uA that remains
flows in MN3 and MN4, which have 1.1 V across them. Longer NMOS mirrors
(L = 2 um) cut it, but they lifted D1 to 0.48 V, pushed M1 into triode and
took the loop gain below 0 dB at ff_hot and ss_hot, so they were reverted.

**The first transient bench ran one amplitude only**, because the loop
variables of the control section are lost when a transient makes a new
plot. The bench now writes two runs out in full.

## 3. Bias (lacmix_bias)

**The four-finger Gm replica made the bias wake slow, at 0.421 us at
ss_cold** against the 0.3 us budget (`signoff sim signoff/lacmix.toml
bias_wake --corner ss_cold`, schematic). IGM rose from 40 to 160 uA (design
review, item R3-5), so MPGM grew from 80 to 320 um and VPB carried about
2.3 times the gate area. The start-up injector MST pulls VPB down only
through VNB. As VNB rises, the detector MDET pulls the injector's gate X
back down to 0.6-0.7 V, so VPB slewed on a few uA for 0.3 us. A wider MST
(2 um) changed nothing (0.4295 us). The fix was a second injector MST2 from
VPB straight to VSS, gated by X, which does not lift VNB. The bias then
wakes in 0.064-0.138 us over the five corners (`bias_wake`, schematic). The
planted start-up fault now removes both injectors.

**VREF = I x R spread from -28 % to +37 % over the corners.** With a
constant-gm current, I x R goes as 1/(mu Cox R), and the corner and
temperature coefficients of rsil did not cancel the mobility. VREF is now
the Vsg of a PMOS diode less the Vgs of an NMOS follower, both fed from the
core, and the two thresholds drift alike. VREF then lies within +2.3 /
-1.4 mV of 0.1167 V at all five corners (`bias_startup`, schematic).

**MN2 was in triode at ss_cold in the first core**, because the core PMOS
needed a high Vsg at 10 uA per square. The PMOS is now 40 um / 1 um, in weak
inversion.

**The power-down current was 0.46 uA at ff_hot.** MN2 leaked 0.41 uA with
the whole supply across it. A series switch MSN2 now cuts that path, and
MSVG and MSOTA do the same for the output mirrors. The current is then
0.091 uA (`bias_pd`, ff_hot).

**The VREF mismatch sigma was 4.1 mV.** The VREF branch was doubled to
10 uA with larger MQ and MF, which gives 1.8 mV (`bias_startup --samples
20`, tt).

**The supply sweep cannot catch a missing start-up.** This was seen with
the injector MST deleted from a copy, where device leakage alone carries the
core out of the zero state in DC. From power-down the core then stays at
0.1 uA. The planted start-up fault (no_startup) is therefore aimed at the
bias_wake row, whose bench prints no settling time for a core that stayed
off.

## 4. Simulation cost

**An extraction written finger by finger costs about four times the
schematic in every transient.** Magic writes each MOS finger as a device.
The drawn Gm cell has 43 devices, the quad 82 and the OTA 47, against 4, 21
and 13 on the schematics. The gain bench at tt (1 us, f_RF = 2.454 GHz) took
13.0 minutes with every multi-finger device split into single fingers,
against 3.1 minutes on the schematic (`signoff sim signoff/lacmix.toml gain
--corner tt -j 1`, once on the schematic and once on a split copy, same
decks). lacmix.merge now joins the fingers that stand in parallel (same
gate, body, length and diffusion nets) into one device with their summed
width, junction areas and perimeters. It keeps every extracted capacitor
and net, and the macro's configuration takes that netlist (`extracted` of
each drawn cell). The gain bench at tt on the extracted core then took
131 s. The joined netlist draws one mismatch sample a device, as the
schematic's multi-finger devices do (next note).

**A multi-finger device draws one length mismatch.** The kit's mismatch
model gives each instance a length error of 2 nm sigma that does not shrink
with its fingers, besides the area-scaled threshold term. The spread of the
Gm input current over 20 seeds at ss_cold read 7.1 % on the schematic, where
M1 is one 17-finger instance, and 5.5 % on the drawn cell's finger-by-finger
extraction (`signoff run signoff/lacmix_gm.toml`, row gm_current_spread).
The joined netlist of the macro's benches reads as the schematic does, which
is the pessimistic side. The offset row has the margin, with 0.57 mV
against 8 mV on the extracted core.

**Where the sign-off's time goes on the extracted core.** The table below
gives the core-minutes of the largest benches in two runs of `bash .ci/run`
on clean clones. The run of db71da7 took 2103 s on 8 cores and 239.4
core-minutes, with each run's time read from its folder. The run of a8322d8,
which adds the model bench, took 2114 s on 8 cores and 248.0 core-minutes,
with each run's time taken from its folder's first and last file.

| Bench | What runs | db71da7 (core-minutes) | a8322d8 (core-minutes) |
|---|---|---|---|
| offset | 40 seeds of 0.7 us | 83 | 65 |
| wakeup | five corners of a 1 us live and a 4.1 us released run | 75 | 65 |
| gain | 15 runs of 1 us | 40 | 41 |
| model | two whole-mixer transients (the gain bench's and the back run) and the model's runs, 412-456 s a corner | not in the run | 36 |
| compression | ten runs | 27 | 26 |
| pdcurrent | | 9 | not given |
| power | | 3 | not given |

The .ac, DC and block benches and the drawn cells' DRC, LVS and extraction
took a few minutes in the run of db71da7. Nothing that part 3 of the
specification fixes (windows, settling, the wake-up's 4 us) was cut, so no
figure moved. The slowest corner's extracted wake-up is 0.390 us (ss_hot),
under the 0.5 us that every LO-running bench settles.

**One whole-mixer transient of 2 us took over 7 minutes and was cut off.**
With reltol = 1e-4 and the default chgtol and trtol, the charge-based step
control held the step near 2.4 ps (8400 points in 20 ns). 91 % of the time
went to the device load of 70 PSP transistors, 10 rsil and 12 cmim. The fix
was chgtol = 1e-12 and trtol = 20, with the step capped at 10 ps. The table
below compares the settings at tt, f_RF = 2.454 GHz, with 0.3 us of settling
and a 500 ns window on the same netlist. Each figure is one run of the deck
that signoff wrote (`tb_gain.sp`, tt, schematic) with its options set as
named.

| Options | Gain (dB) | Run time |
|---|---|---|
| default tolerances | 8.2748 | about 20 minutes |
| chgtol = 1e-12 | 8.2596 | 350 s |
| chgtol = 1e-12 and trtol = 20 | 8.2589 | 220 s |

A 20 ps step cap read 8.234 dB and reltol = 1e-3 read 8.144 dB, so neither
is used.

**The row benches settled 1.5 us before their window.** That is the
wake-up limit, not the corner's wake-up time that the specification asks
for, and it cost three times the simulation. The settling was cut to
0.5 us, over the wake-up row's 0.214 us at tt and 0.342 us at ss_cold
(`signoff sim signoff/lacmix.toml wakeup --corner tt,ss_cold`, schematic).
The sign-off run then read 0.368 us at ss_hot, the slowest corner, and
0.134-0.214 us at the others (`signoff run signoff/lacmix.toml`,
schematic).

**The first wake-up runs were cut off at 30 minutes.** That is signoff's
default time-out per run, and a 1 us live run and a 4.1 us released run
with the LO running take about 25 minutes at tt. The wakeup bench now sets
`minutes = 90`, and the other LO-running benches set 45 to 60.

**The first whole-mixer data files held one time column per vector**,
because ngspice's wrdata writes a scale column before every vector unless
told otherwise. The configuration's [spice] init now sets `wr_singlescale`
and `wr_vecnames`, so every deck writes one time column and a header of
names, which lacmix.measure requires.

**Every LO-running bench settled 0.5 us, whatever its corner's wake-up.**
Each now settles for its own corner's extracted wake-up time plus 10 %,
rounded up to 10 ns. The values are set in one place, a bench include
shared by the decks. The corner is read from the kit's libraries, vdd and
.temp, and any other combination takes the largest value. The table below
gives the settling for the circuit of d1f518a, beside the wake-up it was
taken from (`signoff sim signoff/lacmix.toml wakeup`, extracted core).

| Corner | Wake-up (us) | Settling (us) |
|---|---|---|
| tt | 0.236 | 0.27 |
| ss_cold | 0.464 | 0.51 |
| ss_hot | 0.395 | 0.44 |
| ff_hot | 0.143 | 0.16 |
| ff_cold | 0.135 | 0.15 |

The gain window is 250 ns at 2.400 and 2.480 GHz, where it holds whole RF,
LO and IF periods, and 500 ns at 2.454 GHz. The change was checked on the
same netlist before and after (extracted core of d35e8cf, `signoff sim`).
The gain at tt and ss_hot, at three f_RF each, moved at most 0.0001 dB, and
the compression at tt and ss_hot at most 0.000003 dB. The power at tt moved
0.00001 mW, the offset over seeds 1-5 at ss_cold at most 0.007 mV, and the
model's gain_error_db at tt and ss_hot at most 0.000001 dB. On the circuit
of d1f518a, the gain at ss_cold and 2.454 GHz read 8.26113 dB before and
after, and the offset over seeds 1-3 moved at most 0.023 mV (with the 20 ps
cap described below).

**The -14 dBm run settles slower than the wake-up.** On the circuit of
d1f518a at ff_hot, after the corner's 0.16 us, the compression bench's
large-signal run drifted 1.0039 mV across its window and printed no
gain_drop_db. Its IF common mode stands 13 mV above that of the small-signal
run. A run saved from t = 0 read a drift of 1.24, 0.14 and 0.005 mV after
0.15, 0.25 and 0.4 us at ff_hot (0.76, 0.33 and 0.06 mV at tt). Runs above
-20 dBm now settle at least 0.5 us (tsettle_large). ff_hot then reads
0.413313 dB, against 0.413308 dB with 0.5 us on both runs.

**The step cap is no general lever.** At 10 ps the gain run averaged 7.9 ps
a step. A 20 ps cap shortened it only 13 %, because each point needs more
iterations. It also moved the gain 0.21 dB at tt and 0.29 dB at ss_hot, and
the power-down current with the LO running by 16 %. Gain, compression,
power, the model and pdcurrent therefore keep 10 ps. The offset and the
wake-up take 20 ps, for runs 10-26 % shorter. There the offset moved at most
0.023 mV and t_wake_us 0.2 ns (0.21764 to 0.217454 us at tt, 0.390291 to
0.390482 us at ss_hot, extracted core of d35e8cf). At 50 ps the wake-up ran
slower than at 20 ps.

**The wake-up's live reference ran 1 us.** It now settles for the corner's
tsettle and keeps a 100 ns window (245 LO periods). lacmix.post also refuses
a released run whose IF common mode drifts over 1 mV across its last
0.5 us, and a live run that drifts. Both cases have known-answer tests.

**The lower IF common mode made the ss_cold runs dearer.** The wake-up at
ss_cold rose from 0.324 to 0.464 us, so the offset's 40 seeds settle
0.51 us, and each simulated microsecond costs about 20 % more there. Offset
seed 1 took 93.0 s on d1f518a against 77.7 s on d35e8cf, with the same
number of time points. The sign-off's core-minutes are given in the design
review, item DR12.

**Under their 20 ps cap, the offset and the wake-up stepped on truncation
error.** One offset run (ss_cold, seed 1) took 81178 time points, 13859 of
them rejected, at 3.2 iterations a point. It spent 90 % of its time loading
the devices and 6 % in the matrix. A 40 ps cap took 5 % fewer points and ran
longer. Both decks now set trtol = 100 in their own control block, and the
wake-up deck sets it again after its reset, which restores the deck's
options. The decks capped at 10 ps keep the configuration's trtol = 20. The
table below gives the figures before and after on the extracted core of
b844f4b (`signoff sim`, one core a run).

| Figure | Before | After (trtol = 100) | Run time before and after |
|---|---|---|---|
| offset, seeds 1-3, ss_cold (mV) | 0.150404, -0.274215, 0.695644 | 0.162223, -0.276955, 0.731693 | 284 s, 191 s |
| t_wake_us, tt (us) | 0.236421 | 0.234561 | 577 s, 396 s |
| t_wake_us, ss_hot (us) | 0.395402 | 0.392535 | 568 s, 403 s |
| t_wake_us, ss_cold (us) | 0.463554 | 0.460286 | 615 s, 411 s |

With trtol = 50, t_wake_us read 0.234448 and 0.460301 us at tt and ss_cold
in 429 and 435 s, and the offset ran in 202 s.

**Solver settings tried and not taken.** The settings below were tried on
the same decks and left out for the reason given.

| Setting | Result | Reason not taken |
|---|---|---|
| KLU | the model bench's .noise refuses it | the matrix is 6 % of a run |
| reltol = 2e-4 and 3e-4 | the offset 21 and 27 % shorter | the tolerance that the kit's MOS models need stays |
| method=trap | as fast as trtol = 50 on the offset | the configuration keeps gear |
| abstol = 1e-10 with vntol = 1e-5, and chgtol = 1e-11 | no shorter, or longer | not faster |
| a 40 ps cap on top of trtol = 50 | 6 % more off the offset | vos_mv moved 0.009 mV on seed 2 |

trtol = 100 in the configuration, for every deck, was tried as well. The
10 ps decks keep their time points and run 5-17 % shorter. The gain at
2.454 GHz at tt and ss_cold did not move at 1e-5 dB, the compression at tt
went from 0.288834 to 0.290043 dB, and the model bench at tt and pdcurrent
at ff_hot did not move. The block, bias and model runs at the other corners
have not been run with it yet.

**The sign-off inside 180 core-minutes.** The offset and wake-up decks run
at trtol = 100, and the wake-up assist (section 12) allows shorter settling.
The settling is 0.18, 0.40, 0.36, 0.16 and 0.16 us at tt, ss_cold, ss_hot,
ff_hot and ff_cold, against 0.27, 0.51, 0.44, 0.16 and 0.15 us before. With
both, `bash .ci/run` on a clean clone of d0b3eb5 took 1456 s on 8 cores and
166.2 core-minutes, against 205.2 on 97c5c53. The first such run, with
ss_cold and ss_hot settling only their wake-up times plus 10 %, took 155.6
core-minutes and failed (section 12). The figures allowed to move were
checked on the same netlist. The offset over seeds 1-3 at ss_cold moved at
most 0.036 mV, and t_wake_us at most 3.3 ns (trtol). For the settling, on
the netlist of d0b3eb5 at ss_cold and 2.454 GHz, the gain read 8.28128 dB
after 0.51 us, 8.28170 dB after 0.31 us and 8.28131 dB after 0.40 us
(`signoff sim` compression and gain, and the CI run). t_wake_us at ss_hot
read 0.220789 us with the live run settled 0.44 and 0.36 us. Each run's
drift is printed.

## 5. Whole mixer

**With the LO running in power-down, the macro drew 47.4 uA at ff_hot.**
The gates, held at VDD through 2 kohm, swung with the LO to about
VDD + 0.29 V, which put 1.39 V to the IF drains near 0 V on 1.2 V devices
(design review, item R3-2). Clo couples the whole LO onto the gates, and at
its negative peaks the switches see 0.3 V of Vsg with 1.1 V across them.
The fix is MPS, a 40 um PMOS between the two gate groups GP and GN, which is
on while PDB is low. The macro then draws 1.55 uA with the LO running, and
the largest voltage across two terminals of any sg13_lv device is 1.2485 V,
from drain to gate of the switch MB1 (`signoff sim signoff/lacmix.toml
pdcurrent --corner ff_hot`, schematic). In active operation the gate of MPS
is at VDD, above every gate voltage, so MPS stays off.

**The fold tanks resonated above the band.** With LFA at 20 nH and LFB at
18 nH, the differential impedance at DP/DN peaked at 3.6 GHz on the
schematic and 2.85 GHz on the extracted core (design review, item R3-3,
bench fold_tank at tt). Cc (22 ohm at 2.44 GHz) makes DP and SBP one node,
so LFA and LFB stand in parallel (9.5 nH) across the capacitance of both
nodes. That tank was still inductive in the band and took RF current from
the switches. With LFA at 28 nH and LFB at 26 nH (13.5 nH in parallel), the
peak lies at 2.42-2.455 GHz over the five corners on the extracted core.
The gain at tt and 2.454 GHz rose from 8.28 dB (schematic, old tanks) to
9.27 dB (extracted core, new tanks).

**The gain missed the plan's 7.5 dB at ff_cold and 2.48 GHz, with
7.38 dB** (extracted core, `signoff sim signoff/lacmix.toml gain --corner
ff_cold --at frf=2.48e9`, design review, item R3-4). rsil is lowest there
(bcs and cold), and R_a sets the gain. R_a went from 541 to 597 ohm
(170 um) and C_L from 5.9 to 5.3 pF, so the IF pole stays.

**The drawn OTA read 80 uA and 14-20 % less gm than its schematic.** The
schematic drew MN3 and MN4 as one 6 um finger, which runs above its 6:1
ratio against the 1 um diodes. The drawing interdigitates six 1 um fingers,
which gives the intended ratio. The schematic now says ng = 6, as drawn.
The loop still has 8.1-11.3 dB of DC gain and 94-106 deg of phase margin
(`cmloop`, five corners, extracted core).

**A faulted drawing cannot be extracted by `signoff extract`.** The tool
matches the layout against the schematic first, and it refused the OTA with
its input pins swapped ("nets wired differently"). Each planted OTA fault
therefore changes the schematic and the drawing alike, and the OTA's own
configuration catches it on its rows (the reversed feedback on ota_gm, the
missing VG pull-up on ota_pd_pullup). At the macro, the same reversal at the
top level left the cmloop bench with no figure ("not negative feedback",
the specification's no-value case) rather than a figure that fails.

**The common-mode loop gain fell below 0 dB at ss_cold in the whole
mixer**, so the loop never crossed 0 dB and cm_phase_margin had no value
(`signoff sim signoff/lacmix.toml cmloop --corner ss_cold`, schematic). It
was 1.9 dB at ff_hot. The loop gain is the OTA's transconductance over the
replica's gm at VG, times the switches' gm into the IF load. With the real
bias the OTA runs on 6.8 uA (constant-gm spread, 0.72 x at ss_cold), and the
replica's 40 uA made VG a low impedance. The block bench, on ideal 40 uA and
10 uA sources, had read 4.8 dB there. IVG was cut from 40 to 10 uA (MNVG
4 um) and the replica made a quarter as wide (MR1 and MR2 0.94 um), at the
same current density. The impedance of the VG node rises fourfold, while
the crossing, set by the OTA's transconductance over the 12 pF on VG, stays.
The loop after the fix is given below (`cmloop`, schematic).

| Corner | DC loop gain (dB) | Crossing (MHz) | Phase margin (deg) |
|---|---|---|---|
| ss_cold | 11.3 | 4.9 | 94.8 |
| tt | 12.9 | 6.3 | 90.0 |
| ff_hot | 12.2 | 6.1 | 92.7 |

## 6. Model (Verilog-A model and model bench)

The model's signal path is described at the head of its Verilog-A source.
The model bench runs the blocks at each corner through $SIGNOFF_NETLIST,
with the drawn core extracted and the bias and IF load on their schematics.
It fits the parameters and holds the model's gain against the transistors'
own run of the gain bench at 2.454 GHz. The figures in this section come
from `signoff sim signoff/lacmix.toml model` (outside CI, extracted core)
unless a note names another run.

**The input impedance read 117 ohm with the fold nodes held at VDD**,
against 108 ohm in the macro as it is (tt). The first front-end run held
DP/DN at VDD to read the transconductor's short-circuit current, and the
held drains change the input through the gate-drain capacitance. The
model's port would have been fitted to an impedance that the macro does not
have, and the pin voltage per EMF would have been 0.65 dB off. The front run
now reads the input impedance and the pin voltage per EMF with the hold
released, and then the short-circuit current per EMF with the hold made
(two .ac runs in one deck). The back run drives that current into the fold
nodes with the transconductor in place, so its output admittance is
present there. This Norton split of the chain gives a product within 0.1 dB
of the transistors' gain at tt, ss_cold and ff_hot.

**The quad's block run asked for more conversion than any switching
function gives**, with 0.6468 at tt against 2/pi = 0.6366, the conversion of
a square wave. The first fit read the IF load (500 ohm a side) and the fold
node's share of the current (0.913) from .ac runs with one switch pair held
on. With the switches commutating, the IF load reads 521 ohm a side and the
share 0.908. The back run now reads both while the LO runs, from two small
IF test currents (12 and 26 MHz) and the fold node's voltage at f_RF. The
conversion then read 0.626 at tt, but 0.6385 at ff_cold, still over 2/pi.
The switches' input, which varies at 2 f_LO, turns part of the RF current
into an image-band current that the LO converts as well, and no static share
holds that. The commutation width vlo now comes from the switches' DC
current split against their gate voltage (run split, a tanh fit giving
0.225-0.274 V at the gates over the corners) and from the LO's coupling from
the pins to the gates (run lo). The remainder is the commutation efficiency
kc, 0.993-1.049 over the corners (`bash .ci/run` on a clean clone of
a8322d8, the sign-off's model bench).

**The model's gain read 0.19 dB low at a 10 ps step cap.** The model_gain
deck, run once at each cap at tt, read 9.851 dB at 10 ps, 10.031 dB at 2 ps,
10.037 dB at 1 ps and 10.039 dB at 0.5 ps. tanh(V(LO)/vlo) switches the RF
current within the LO's 50 ps edges as an algebraic current, which no
charge's truncation error watches, so a 10 ps step cuts the edges. The
model's gain now runs at a 1 ps cap and its two-tone at 2 ps (about 25 and
35 s a run). The transistors keep the gain bench's 10 ps, since there the
switch gates are charged nodes.

**The model's first IIP3 was that of its transconductor alone**, 9.1 dBm at
tt against 6.49 dBm on the transistors (two-tone at a 10 ps cap, `make
datasheet` runs). Only vsat (the front end's third-order products, run vsat)
compressed the model, and the switches' starving (design review, item DR3)
was not in it. The back run now drives two tones, 10 MHz apart at the
-30 dBm level. Their third-order products, referred back to the switches'
current through the IF load, give isat, the switches' compression. The
model then reads 3.99-6.70 dBm over the corners and 4.91 dBm at tt, 1.6 dB
under the transistors' 6.49 dBm (10 ps cap, with 6.38 and 6.43 dBm at 5 and
2 ps). The model's two tanh add their products in phase, while the
transistors' partly cancel. The item stays in the pending list, together
with the P1dB (-4.0 dBm on the model, -1.69 dBm on the transistors).

**The noise figure's source part counted one sideband.** An `ac lin 2`
after two .noise runs in one deck wrote one point, and the source's noise
was summed over it alone (nf_rf_db read 10.6 dB at tt). The deck now runs
`ac lin 9` over the two sidebands, takes the end points and checks their
frequencies against those of the .noise run, and nf_rf_db reads 7.61 dB at
tt. The estimate then reads 12.48-15.05 dB over the corners, over the
stretch row's 14 dB at ss_cold and ss_hot. The IF-band part dominates, with
13.7-22.8 of the noise factor against 4.0-9.2 for the RF band. With one pair
on, LFB holds the switches' sources at IF, so the conducting switches' own
noise reaches the IF load undegenerated. ngspice's per-device listing at
ss_hot ranks the two conducting switches first, then R_a and the 5 kohm
sense resistors (its integrated values were not read further). This is a
stretch row, listed and not worked on.

**The model's parts, shown (design review, item DR7).** Each row of the
table below is one corner of the model bench in the sign-off run (`bash
.ci/run` on a clean clone of a8322d8, extracted core), with the same figures
as the `signoff sim` of the model bench before it. gain_error_db is the
model against the transistors. The two columns beside it give the same error
with one part of the model left out and nothing refitted to make up for it.
Without the input network, the Gm cell's own transconductance from its
gate-source ports acts on the pin voltage in place of gm on the fitted R, L,
C, and misses Q_in (1.30-1.65). Without the fold tank, the fold node's share
of the current (0.74-1.02 dB of loss) is taken as 1. kc is fitted with that
share divided out, so it does not absorb it.

| Corner | gain_error_db | without the input network | without the fold tank |
|---|---|---|---|
| tt | 0.026 | 3.68 | 0.87 |
| ss_cold | 0.094 | 4.01 | 0.93 |
| ss_hot | 0.082 | 4.25 | 1.10 |
| ff_hot | 0.019 | 2.86 | 0.84 |
| ff_cold | 0.005 | 2.30 | 0.74 |

Either part left out moves the error by more than the whole model leaves,
at every corner. The error without the input network is larger than the
model_agreement limit.

**The quasi-static loop made the model's wake-up 27 % slow at tt.** The
first wake-up model pulled VG with the slope of a DC sweep of its net sink,
averaged over the LO's swing at the switch gates. It woke in 0.205 us at tt
against the transistors' 0.162 us. The average smears the OTA's tanh over
the switches' whole gate range, while the transistors' VG slews at a near
constant 16 uA until it reaches its operating point. The model's loop is now
the OTA's sink against its sensed common mode, from a DC sweep of CMS with
VG held at its operating drop (block ota_sense).

**The model's IF common mode lagged by the differential IF pole.** Each IF
pin had rd/2 in parallel with 2 cd to its common mode, so the common mode
settled with rd cd (5.9 ns at tt), where the transistors' IF pins have about
1 pF each to VSS. cd now stands across the pins only, and the gain and noise
see the same differential load as before.

**With no lag in the sensed common mode the model woke 28 % early at
ff_cold**, in 0.101 us against 0.140 us, because the transistors' common
mode overshoots by 12 mV there and the model's did not. After a step of VG,
the OTA's sink dips and settles 22-30 ns later as its mirrors recover from
the slew. The model's lag tsense is the first-order lag that settles within
10 % as late as that step response (block vg_step, 9.6-13.0 ns over the
corners). The step block first cost 8 s a corner, because the quiet LO
source's edges still set breakpoints. With the LO pins on 50 ohm it takes
1.2 s. The wake-up blocks add 23 CPU-seconds over the five corners.

The table below gives the model's wake-up beside the transistors'
(`signoff sim signoff/lacmix.toml model -j 2`, extracted core; the
transistors' from the sign-off's wakeup bench). The gain error stays at
0.0016-0.031 dB.

| Corner | Transistors (us) | Model (us) | Model / transistors |
|---|---|---|---|
| tt | 0.162 | 0.138 | 0.86 |
| ss_cold | 0.284 | 0.299 | 1.05 |
| ss_hot | 0.222 | 0.233 | 1.05 |
| ff_cold | 0.140 | 0.139 | 0.99 |
| ff_hot | 0.136 | 0.129 | 0.95 |

**The model compresses about 5 dB earlier than the transistors.** Its P1dB
is -7.0 dBm at tt against -2.1 dBm, while its IIP3 (2.14 dBm) is within
0.4 dB of theirs, 2.48 dBm (`signoff sim signoff/lacmix.toml model --corner
tt --at sweep=1`; the transistors' from the datasheet runs). Its two tanh,
the transconductor's vsat and the switches' isat, are fitted at small
signal, and a sum over one LO period of the two reads the model's whole
sweep to 0.04 dB. The transistors behave otherwise. Their transconductor
expands, by 0.35, 0.59 and 0.96 dB at -3, 0 and +3 dBm (fold nodes held at
VDD, one tone). Above -6 dBm the loop runs VG to its rail, and the IF
common mode then rises with the rectified current. The first attempt at
the model's large-signal shape was the isat fit above (P1dB -4.0 against
-1.69 dBm on the circuit then), the second is today's fit (IIP3 within
1 dB, P1dB -7.0 dBm). The third tried block runs with VG held at VDD at
tt, whose gain drops against -30 dBm are given below.

| Block | -3 dBm | 0 dBm | +3 dBm |
|---|---|---|---|
| Quad and IF load alone (dB) | -1.12 | -3.58 | -11.15 |
| Whole macro, VG held, with the front's expansion (dB) | -1.05 | -1.86 | -5.07 |
| Transistors' power sweep (dB) | -0.70 | -1.71 | -5.06 |

The whole-macro block follows the transistors, with the IF common mode
within 60 mV of theirs, but the quad alone does not. The railed state's
conversion phase moves by 39 to 44 degrees, so each level needs two runs 90
degrees apart. A fit from these blocks costs about 67 CPU-seconds a corner
(a 40 ns whole-macro run takes 10.7 s, a held-front run 12 s), which the
sign-off's 180 core-minutes cannot hold. The item stays open in
signoff/pending. A next attempt needs a cheaper rig that keeps the
transconductor's drain at the fold node.

## 7. Departures from the plan

The built circuit departs from the architecture in the points below.

- lacmix_ifload returns each R_a to VSS and senses the common mode through
  5 kohm from each IF pin to CMS (design review, item R2-2). The 1.25 kohm
  foot from CMS to VSS is gone (item R4-1), so CMS = V_CM and VREF is the IF
  common mode.
- The replica of the IF amplifier's input device that sets VREF runs at a
  quarter of that device's current density, not at it (item R5-1a,
  section 11). The margin V_m is a resistor ratio times a threshold
  difference. Each IF pin has 1 pF to VSS, so C_L is 4.8 pF (section 11).
- lacmix_bias holds a timed wake-up assist on the VG net (section 12),
  which the plan does not have.
- The quad's replica has its gate on the switch gate nodes, DC-fed from VG
  through the gate resistors, so it sees the LO as the switches do. IVG is
  5 uA, not 40 uA, and the replica is a quarter as wide. This raised the
  common-mode loop gain above 0 dB at ss_cold (section 5), and at 5 uA it
  keeps the OTA's pair balanced at the lower IF common mode (section 9). The
  OTA runs on 3.9 uA, not 10 uA, to place the loop's crossing.
- The transconductor's input devices, with their drains near VDD, carry
  about 19 % more per finger than the replica diode at L = 0.13 um
  (section 1). 17:4 in fingers gives 0.8 mA on 160 uA.
- The transconductor's replica is four of M1's fingers at the centre of the
  M1/M2 row, fed 160 uA, where the plan has a 1:20 diode on 40 uA (item
  R3-5).
- lacmix_quad has a PDB port and MPS, a power-down short across its two
  gate groups (item R3-2), and a VSS port (item R3-1).
- The fold inductors are 28 nH (LFA) and 26 nH (LFB), which centre the one
  tank that Cc makes of each side's two nodes (item R3-3).
- The drawn cells are simulated from their extraction, with the fingers
  that stand in parallel joined (item R3-8).
- The model adds two parameters to those of the architecture. kc, the
  commutation efficiency beside the tanh width vlo, is needed because the
  quad converts up to 3 % more than the square-wave 2/pi that a static fold
  share allows. isat, the switches' compression, is needed because the
  transconductor's compression alone left the model's IIP3 2.6 dB over the
  transistors'. The fold tank is one node a side (LFA || LFB with the
  capacitance beyond it and the switches' conductance), read while the LO
  runs. The transconductance is split at the fold nodes as a Norton current
  (section 6).

## 8. Figures of the review items

The table below gives the figures that closed, or left open, each item of
the design review, from the runs named. The design review gives the
covering run of each item.

| Item | Status | Figures (run) |
|---|---|---|
| DR1 | closed | i_gm_ma 0.528 mA (ss_cold) to 1.126 mA (ff_hot), 0.789 mA at tt (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR2 | closed for the loop, open for the static VG (pending list) | vg_v 0.437-0.746 V with the LO running, and the IF common mode 0.322-0.370 V over the corners. With the LO static, VG reads 0.261 V at ss_cold and 0.328 V at ss_hot, under the plan's 0.4 V (0.3 V of OTA range plus 0.1 V), and the loop still holds with cm_phase_margin 91.7 deg worst (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23). |
| DR3 | closed | gain_drop_db at most 0.060 dB (ff_hot) against 1 dB (`bash .ci/run`, clean clone of db71da7, extracted core). P1dB is -1.69 dBm at tt on the pin-referred gain (-2.91 dBm on the gain referred to the source), with the gain within 0.2 dB of its small-signal value up to -8 dBm (`signoff sim signoff/lacmix.toml gain --corner tt --at frf=2.454e9 --at prf=-40,...,0`, extracted core). The model's P1dB, -4.0 dBm, stands 2.3 dB under it (pending list). |
| DR4 | closed | gain 8.12-11.37 dB over the corners (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23). The differential load of 991 ohm was read by the quad_cmloop block bench (tt, extracted core). |
| DR5 | closed | p_active_mw 3.17 mW and i_pd_ua 0.680 uA, read on the macro's VDD source only (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR6 | closed | i_pd_ua 0.680 uA and i_pd_mid_ua 6.97 uA at ff_hot (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR7 | closed | gain_error_db 0.005-0.094 dB over the five corners. Without the input network the error is 2.30-4.25 dB, and without the fold tank 0.74-1.10 dB, at every corner more than the model leaves (`bash .ci/run`, clean clone of a8322d8, extracted core, section 6). |
| DR8 | closed | Every LO-running bench prints cm_drift_mv, at most 0.0012 mV in the gain runs (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23). |
| DR9 | closed | ibias_min_ua 151-291 uA at the five corners (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23), with the supply ramps of item R3-7 beside it. A missing start-up does not show in DC, because leakage starts the core, so the planted start-up fault is aimed at the bias_wake row. |
| DR10 | closed for the rows | Gain and compression are met at every corner (`bash .ci/run`, clean clone of db71da7, extracted core). The IF pole was 20.1-43.5 MHz over the five corners with R_a 541 ohm and C_L 5.9 pF (`quad_cmloop`, block bench on ideal bias, schematic). With R_a 597 ohm and C_L 5.3 pF it reads 29.3 MHz at tt (`quad_cmloop`, extracted core), and the other corners were not run again. |
| DR11 | closed | sigma of vos_mv 0.567 mV over 40 seeds at ss_cold (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR12 | open against the plan's 200 core-minutes (pending list), met against the 300 of item R3-8 | `bash .ci/run` on a clean clone of a8322d8, with the extracted core and the model bench, took 2114 s on 8 cores and 248.0 core-minutes (offset 65, wakeup 65, gain 41, model 36, compression 26, each run's time from its folder). The slowest bench is wakeup, at about 13 minutes a corner. On 2 cores the run would take about 2 hours. |
| R2-1 | fixed | the live reference and the two guards, with known-answer tests of a drifting and a dead-bias run |
| R2-2 | fixed | IF common mode 0.327-0.369 V with the LO running, and gain 6.83-8.83 dB (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| R3-1 | closed | `signoff run signoff/lacmix_quad.toml` passes drc, lvs and pex with the ring on VSS. The quad block benches run on the new ports (`quad_cmloop`, tt, extracted core, 94.5 deg with a loop gain of 11.9 dB). |
| R3-2 | closed | 1.43 uA and 1.246 V (a switch, gate to IF drain) at ff_hot on the extracted core (`bash .ci/run`, clean clone of db71da7), and 1.55 uA and 1.2485 V on the schematic (`signoff sim signoff/lacmix.toml pdcurrent --corner ff_hot`) |
| R3-3 | closed | The peak sat at 2.85 GHz with 20 and 18 nH, and now lies at 2.43-2.46 GHz over the five corners (`bash .ci/run`, clean clone of db71da7, extracted core). |
| R3-4 | closed | gain 8.12 dB worst (ff_cold, 2.48 GHz) to 11.37 dB (ss_hot, 2.40 GHz), gain drop 0.060 dB worst (ff_hot), and S11 -13.8 dB worst (ff_cold) (`bash .ci/run`, clean clone of db71da7, extracted core). R_a bought the step from 7.38 to 8.12 dB at ff_cold and 2.48 GHz, and the tanks the step from 8.28 to 9.27 dB at tt (section 5). |
| R3-5 | closed | 5.5 % on the drawn cell's extraction (`signoff run signoff/lacmix_gm.toml`). The schematic reads 7.1 %, since the kit draws one length error for a multi-finger instance (section 4). |
| R3-6 | closed | No block bench sets an inductor value of its own (`grep inductor_q10 benches/blocks`). |
| R3-7 | closed | 152-293 uA over the corners (`bash .ci/run`, clean clone of db71da7). With the fault, bias_ramp reads 0.019 uA at ss_cold and bias_wake gives no settling (`signoff sim signoff/lacmix.toml bias_ramp bias_wake`, schematic). The sign-off run's faults check caught it on bias_wake. |
| R3-8 | closed | 2103 s on 8 cores and 239.4 core-minutes on the extracted core (`bash .ci/run`, clean clone of db71da7), under 60 minutes and 300 core-minutes. Nothing that part 3 of the specification fixes was cut, so no figure moved by a cut. |

## 9. The IF common mode, the OTA's headroom and the loop (design review, items R4-1 to R4-3)

The IF amplifier fixture's input pair needs about 0.61 V of source-gate
voltage at ss_cold. With the IF common mode at 0.31-0.32 V, the fixture's
ideal tail sat above its own 0.9 V supply, and the OTA's input pair sat at
0.091-0.125 V of source-drain voltage. At the static operating point of the
cmloop bench, VFIX less the tail node read -0.009 V at both ss_cold and
ss_hot. Each step in the table below is one change, read at the operating
point of the cmloop bench with the LO static (a deck of that bench with the
named change, extracted core, every corner), unless a line names another
run.

| Step | Change | IF common mode (V) | Tail headroom, ss_cold (V) | Pair Vsd, worst (V) | Loop crossing (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|
| 0 | as signed off (foot 1.25 kohm, CMS = V_CM / 3) | 0.306-0.353 | -0.009 | 0.091 (ss_hot) | 2.82-8.30 | 91.7-102.4 |
| 1 | foot removed (CMS = V_CM), VREF 0.17 V ideal | 0.172-0.184 | 0.104 | 0.126 (ff_hot) | not run | not run |
| 2 | and IVG 10 to 5 uA | 0.165-0.174 | 0.110 | 0.143 (ss_hot) | not run | not run |
| 3 | and the OTA's NMOS mirrors 1 to 2 um a finger | 0.165-0.175 | 0.110 | 0.210 (ss_hot) | 7.84-20.65 | 55.0 (ff_hot) |
| 4 | and IOTA 10 to 5 uA (MNOTA 2 um) | 0.149-0.174 | 0.123 | 0.228 (ss_cold) | 4.15-12.35 | 68.5 |
| 5 | and IOTA 4 uA (MNOTA 1.6 um) | 0.147-0.175 | 0.125 | 0.231 (ss_cold) | 3.36-10.41 | 72.2 |
| 6 | and VREF 0.150-0.161 V (MF 4 to 7 um) | 0.141-0.165 | 0.130 | 0.225 (ss_cold) | 3.27-10.18 | 72.9 |
| 7 | and IOTA 3.9 uA (MNOTA 1.55 um), as built | 0.140-0.165 | 0.131 | 0.226 (ss_cold) | 3.17-9.93 | 73.3 |

To choose the sizes, steps 1 and 2 used an ideal VREF source, and steps 1
to 3 used an extraction of the OTA in the deck's netlist, edited to the
named mirror widths. From step 3 on, the figures come from `signoff sim
signoff/lacmix.toml cmloop`. Step 7 is the OTA as drawn again, and `signoff
run signoff/lacmix_ota.toml` passes drc, lvs, pex, its two rows and its two
faults.

**Step 1 alone left the OTA's pair unbalanced.** With the quad at half its
current, the replica, still fed 10 uA, put VG too low. The OTA sourced the
difference, and its two drains stood 0.03-0.04 V apart (ff_hot). IVG at
5 uA puts the replica at the switches' new current density.

**Step 2 left the pair at 0.14 V at 85 C.** MN1 and MN2, 1 um / 1 um at
5 uA, sat in moderate inversion at 0.40-0.47 V. A higher VREF alone could
not reach 0.15 V, since CMS can be at most the IF common mode, which the
fixture caps near 0.19 V at ss_cold. 2 um fingers cut the Vgs of the diodes
by about 0.06 V.

**Step 3 raised the loop's gain threefold.** The sense ratio went from 1/3
to 1, and the switches' gm at half the current takes back less than that.
The crossing reached 20.6 MHz at ff_cold, and the phase margin fell to
55.0 deg at ff_hot, at the row's limit. The crossing moves with the OTA's
transconductance, set by IOTA, over the 12 pF on VG. IOTA at 3.9 uA puts it
at 3.17 MHz (ss_hot) to 9.93 MHz (ff_cold), inside the plan's 3-10 MHz with
1.3 % to spare at ff_cold, and the phase margin at 73.3-90.4 deg. The
crossing spreads 3.1:1 over the corners with the OTA's current (the
constant-gm bias, 152-294 uA of probe current) and the thermal voltage, so
no scale of IOTA gives more room than that.

**VREF moved from 0.117 V to 0.150-0.161 V** (MF 4 to 7 um). That is low
enough for the IF common mode, 0.147 V at ss_cold with the LO running, to
leave the fixture's tail 0.114 V (gain bench, every f_RF, the least over
the window). The static operating point leaves 0.131 V, and the row asks
for 0.1 V. It is also high enough for the pair.

**What the lower IF common mode cost.** The quad's DC falls with the IF
common mode, because R_a is fixed by the gain, from about 0.59 to 0.25 mA a
side. The table below gives each figure before and after, from `signoff sim
signoff/lacmix.toml BENCH` on the extracted core, against the clean-clone
CI of a8322d8.

| Figure | Before | After | Run |
|---|---|---|---|
| gain, worst (dB) | 8.12 (ff_cold, 2.48 GHz) | 7.84 (ff_cold, 2.48 GHz) | gain, 15 runs |
| gain at ss_cold, 2.454 GHz (dB) | 8.40 | 8.26 | gain |
| gain drop at -14 dBm, worst (dB) | 0.060 (ff_hot) | 0.413 (ff_hot) | compression, every corner (`bash .ci/run`, clean clone of 97c5c53) |
| active power, tt (mW) | 3.17 | 2.38 | power |
| power-down current, ff_hot (uA) | 0.680 | 0.854 | pdcurrent |
| wake-up, ss_hot (us) | 0.390 | 0.395 | wakeup |
| VG with the LO static, ss_cold (V) | 0.261 | 0.346 | cmloop |

The gain drop at ff_hot is the largest cost. At half the DC, the RF current
peaks nearer the switches' current at -14 dBm (design review, item DR3), and
the drop reads 0.414 dB against the plan's 0.5 dB and the specification's
1 dB. In the sign-off run (`bash .ci/run`, clean clone of 97c5c53,
extracted core), the offset's sigma reads 0.342 mV and its mean 0.029 mV
over 40 seeds, against a sigma of 0.567 mV before. The model's noise figure
estimate reads 10.9-13.95 dB, now under 14 dB, where the slow corners read
14.48-15.05 dB before. The model's IIP3 reads -1.89 to 1.40 dBm, against
3.99-6.70 dBm before, so the stretch IIP3 is now missed and stands in the
pending list.

**VG with the LO static stays under the plan's 0.4 V at ss_cold.** Three
attempts are recorded. The design as signed off read 0.261 V, and this
design (IF common mode 0.14 V static) 0.346 V. A trial with VREF at 0.10 V
(ideal source, IF common mode 0.098 V) read 0.372 V, at a cost in
compression that the plan does not allow. With the LO static, all four
switches carry the quad's current on the gate bias alone, and at ss_cold
their threshold asks for 0.54 V of source-gate voltage. 0.4 V would need
switches several times wider. The loop holds there (73-90 deg), and the
OTA's sink, MN3 at 2 um fingers, works down to about its saturation voltage,
near 0.1 V (estimated, not simulated).

## 10. The crossings (`make crossings`, outside CI)

The crossings are the combinations of process, supply, temperature and
passives that the five sign-off corners do not hold. They are slow MOS at
1.1 V cold (wcs), fast MOS at 0.9 V hot (bcs), slow MOS with bcs passives
and fast MOS with wcs passives (cold and hot), and the mixed corners sf and
fs at 0.9 V cold and 1.1 V hot (typical passives). They form the corners of
the crossings configuration, which CI does not run. At each crossing, `make
crossings` runs each block's shortest bench (gmcell_op, quadcell_op, ota_gm,
bias_startup, bias_wake, bias_ramp), the macro's .ac benches (s11,
fold_tank, cmloop, quad_cmloop) and one gain run at f_RF = 2.454 GHz, and
lacmix.crossings prints a table. The table below is from `make crossings
SIGNOFF_JOBS=1` on a clean clone of d1f518a (extracted core for the drawn
cells, schematic bias and IF load, 24.0 minutes on one core). Bold marks a
value outside a row's limit.

| Figure (row limit) | ss_1v1_cold | ff_0v9_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | sf_0v9_cold | sf_1v1_hot | fs_0v9_cold | fs_1v1_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_db (>= 6; budget >= 7.5) | 8.85 | 10.05 | **7.458** | 9.797 | 9.219 | 11.37 | 8.138 | 10.74 | 8.488 | 11.09 |
| if_amp_headroom_v (>= 0.1) | 0.277 | 0.208 | 0.111 | 0.118 | 0.364 | 0.376 | 0.202 | 0.375 | 0.104 | 0.277 |
| ota_pair_vsd_v (>= 0.15) | 0.259 | 0.218 | 0.223 | 0.227 | 0.256 | 0.249 | 0.158 | 0.181 | 0.296 | 0.331 |
| pm_deg (>= 55) | 81.2 | 78.7 | 89.9 | 84.6 | 74.4 | 73.3 | 87.3 | 78.5 | 84.2 | 73.3 |
| s11_max_db (<= -8; budget <= -10) | -16.67 | -17.62 | -18.33 | -19.54 | -17.86 | -17.00 | -23.84 | -24.63 | -24.16 | -24.04 |
| f_peak_ghz (2.35-2.55) | 2.45 | 2.46 | 2.46 | 2.455 | 2.45 | 2.45 | 2.45 | 2.455 | 2.45 | 2.45 |
| gm_ota_us (500-1000) | 818 | 606 | 755 | 566 | 866 | 649 | 765 | 610 | 791 | 639 |
| gmcell_op i_d_ma (0.5-1.3) | 0.792 | 0.839 | 0.730 | 0.772 | 0.854 | 0.917 | 0.744 | 0.864 | 0.772 | 0.901 |
| quadcell_op i_switch_ua (270-370) | 319 | 298 | 305 | 303 | 314 | 310 | 302 | 312 | 305 | 315 |
| t_bias_us (<= 0.3) | 0.112 | 0.135 | 0.100 | 0.153 | 0.087 | 0.098 | 0.111 | 0.053 | 0.043 | 0.114 |
| vref_v | 0.157 | 0.154 | 0.156 | 0.165 | 0.146 | 0.154 | 0.112 | 0.128 | 0.187 | 0.201 |

ota_pd_pullup (at least 182 uA), bias_startup (180 uA) and bias_ramp
(181 uA) were met at every crossing. The phase margin of quad_cmloop read
73.2-85.2 deg, and every gain run settled (|cm_drift_mv| at most 0.0002).
The wake-up, compression, power-down current and band edges were not run
at the crossings, because of their cost.

**The gain misses the plan's 7.5 dB at slow MOS with bcs passives**, with
7.458 dB at x_ss_bcs_cold and 2.454 GHz, while the specification's 6 dB
holds. bcs rsil lowers R_a. quad_cmloop reads 755 ohm of differential load
there, against 996 ohm at ss_cold (-2.4 dB), and the constant-gm bias, with
more current on the lower resistance, wins back part of it (ss_cold reads
8.26 dB). The sign-off pairs slow MOS with wcs, the high-load side, so no
sign-off corner shows it. It was not mended and stands in the pending list.
The band edges were not run there, and 2.48 GHz is the lowest edge at the
corners.

**VREF spreads at the mixed corners.** It reads 0.146-0.165 V where N and
P move together, 0.112 V at sf_0v9_cold and 0.187-0.201 V at fs. The IF
common mode follows VREF, so fs at 0.9 V cold leaves the fixture's tail
0.104 V (row 0.1 V), and sf at 0.9 V cold leaves the OTA's pair 0.158 V (row
0.15 V). Both rows are met, by 4 mV and 8 mV.

**The first look, on 3e8a4af** before the IF common mode was lowered,
missed ota_pair_vsd at 8 of the 10 crossings (0.046 V worst, sf_1v1_hot),
if_amp_headroom at 6 (-0.087 V worst, fs_0v9_cold) and ota_gm at three hot
crossings (386 uS worst, sf_1v1_hot). d1f518a cleared all three.

**gm_ac runs only on the schematic**, because it probes the Gm cell's inner
device by name. The transconductor's crossing bench is therefore gmcell_op,
with s11, fold_tank and gain on the whole macro.

**The crossings again, on the replica reference.** The table below gives
the figures that moved, and the misses, from `make crossings
SIGNOFF_JOBS=5` on the working tree of f4ee74d with the same netlists. It
is the table that lacmix.crossings printed.

| Figure (row limit) | ss_1v1_cold | ff_0v9_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | sf_0v9_cold | sf_1v1_hot | fs_0v9_cold | fs_1v1_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_db (>= 6; budget >= 7.5) | 9.147 | 10.27 | **7.413** | 9.764 | 9.612 | 11.89 | 8.526 | 11.33 | 8.194 | 11.24 |
| if_amp_headroom_v (0.1-0.2) | 0.167 | 0.156 | 0.131 | 0.134 | 0.178 | 0.178 | **0.091** | 0.135 | 0.178 | **0.231** |
| IF common mode, LO running (V) | 0.297 | 0.236 | 0.137 | 0.160 | 0.382 | 0.413 | 0.256 | 0.438 | 0.106 | 0.271 |
| ota_pair_vsd_v (>= 0.15) | 0.372 | 0.281 | 0.211 | 0.219 | 0.446 | 0.461 | 0.271 | 0.433 | 0.232 | 0.384 |
| pm_deg (>= 55; budget >= 60) | 79.95 | 72.76 | 88.05 | 83.10 | 68.57 | 60.42 | 88.09 | 68.06 | 84.40 | 67.41 |
| s11_max_db (<= -8; budget <= -10) | -16.64 | -17.29 | -18.38 | -19.55 | -17.62 | -17.11 | -23.34 | -22.57 | -24.79 | -23.37 |

Every block row held (gm_current, quad_switch_current, ota_gm,
ota_pd_pullup, bias_startup, bias_wake, bias_ramp, fold_tank), and every
gain run settled (|cm_drift_mv| at most 0.011).

**The replica reference does not track the mixed corners.** V_m carries VX,
the PMOS diode's Vsg less the NMOS follower's Vgs, times RM2 / RM1 (about
2.8). A skew between the NMOS and PMOS thresholds therefore moves the
margin nearly three times as much. Slow NMOS with fast PMOS at 0.9 V cold
leaves the fixture's tail 0.091 V (row 0.1 V), and the reverse at 1.1 V hot
leaves 0.231 V (row 0.2 V). The paired corners, where both move together,
hold. Neither miss was mended, and both stand in the pending list. A margin
built from one device type would not see the skew.

**The gain at slow MOS with bcs passives** reads 7.413 dB against the
plan's 7.5 dB (7.458 dB before), and it stays in the pending list.

**The loop's margin is least at fast MOS with wcs passives at 85 C**, with
60.42 deg against the plan's 60. This is the cost of the 1 pF common-mode
capacitors.

## 11. The IF common mode from a replica of the IF amplifier (design review, item R5-1)

VREF, and with it the IF common mode, now follows what the IF amplifier
fixture can take. VREF = VDD - V_m - Vsg(MRF), where MRF is a PMOS replica
of the fixture's input device (L = 0.5 um, body on VDD). The source of MRF
sits V_m under VDD, as the fixture's source sits under its tail. V_m =
VX * RM2 / RM1 is a resistor ratio times VX, the source-gate voltage of the
PMOS diode MQ less the gate-source voltage of the NMOS follower MF. The
branch is off in power-down (MSF, MSWQ, MSWR). Each step in the table below
was read with `signoff sim signoff/lacmix.toml BENCH --corner C -j 1` on the
extracted core, unless a line names another run. "Headroom" is the row's
figure, which is VFIX less the fixture's tail node, the least over the
window with the LO running.

| Step | Change | Headroom at -40 dBm (V) | Headroom at -14 dBm, worst (V) | Gain drop ss_cold / ss_hot / tt (dB) | Loop crossing (MHz), phase margin (deg) |
|---|---|---|---|---|---|
| 0 | as signed off (VREF 0.150-0.161 V from VSS) | 0.114 (ss_cold) to 0.36-0.37 (1.1 V) | not printed | 0.176 / 0.360 / 0.29 | 3.17-9.93, 73.3-90.4 |
| 1 | replica at a quarter density, V_m from RM2 / RM1 (MQ 80 um, RM2 400 um) | 0.120 (ss_hot) to 0.198 (ff_cold) | 0.104 (ss_hot) | 0.228 / 0.352 / 0.098 | 3.17-11.79, 63.8-89.4 |
| 2 | and 1 pF from each IF pin to VSS, C_L 5.3 to 4.8 pF | 0.133 (ss_cold) to 0.205 (ff_hot) | 0.117 (ss_cold) | 0.233 / not run / not run | 10.73, 61.9 at ff_hot |
| 3 | and MQ 60 um, RM2 371 um, MSF 24 um, as built | 0.118 (ss_hot) to 0.198 (ff_hot) | 0.101 (ss_hot) | 0.172 / 0.289 / 0.094 | 3.28-11.67, 61.9-88.7 |

**At the fixture's own current density the replica could not hold the
window.** Its density follows the constant-gm core (0.71 times the tt
current at ss_cold, 1.37 times at ff), while the fixture's tail is a fixed
50 uA. At 3.1 uA per um, the replica's Vsg moves about 100 mV per e-fold of
current. The static headroom, from a DC deck of the bias cell beside the
fixture's device at 25 uA at every corner, spread 71 mV with a flat margin
and 100-107 mV with the margin's current through it. MRF now runs at a
quarter of the density, nearer weak inversion, and spreads 58-65 mV across
the corners.

**A margin from a resistor alone grew with the bias current.** I x R of
rsil at the core's current read 0.67 times its tt value at ss_cold and 1.44
times at ff_hot. That is the same direction as the replica's error, so a
margin that held ss_cold put ff_hot near 0.31 V. The margin is now V_m =
VX * RM2 / RM1, a ratio of two rsil resistors times VX. MQ at 60 um (weak
inversion) and MF at 28 um hold VX at 0.088-0.097 V, and V_m is
0.26-0.29 V.

**The least headroom sat 10-13 mV under its mean with the LO running.**
The cause is the 2 f_LO common-mode ripple on the IF pins, which the
differential C_L does not filter. 1 pF from each IF pin to VSS, with C_L
cut to 4.8 pF to keep the IF pole, gives 8 mV more at -40 and -14 dBm. It
costs 2 deg of phase margin at ff_hot (63.8 to 61.9 deg), since the
common-mode pole of R_a / 2 and 2 pF is near 270 MHz.

**ss_cold held two rows against each other.** The gain drop there (at most
0.176 dB, the value before this change) wants the common mode up, and the
headroom at -14 dBm (at least 0.1 V) wants it down. Step 1 read 0.228 dB
with 0.110 V. Step 2's ripple filter and step 3's centring leave 0.172 dB
with 0.105 V. The window is narrow everywhere. ss_hot keeps 1.2 mV at
-14 dBm, ff_hot keeps 1.7 mV under the 0.2 V bound, and 1 um of RM2 moves
every corner by about 0.7 mV.

**The replica branch leaked 0.58 uA at ff_hot in power-down.** MF, 28 um,
with VDD across it through RM2, took the power-down current from 0.854 to
1.638 uA (`pdcurrent`, ff_hot). MSF now sits in the drain of MF and is off
in power-down. It is 24 um wide so that its drop leaves MF saturated at
ss_cold, where 4 um moved VX by 16 mV. The current is then 0.865 uA.

The table below gives what the higher common mode bought and cost, for the
final design against the signed-off one. The figures before are step 0,
from the clean-clone CI of 97c5c53 and the measurements quoted in the
review of item R5-1.

| Figure | Before | After | Run |
|---|---|---|---|
| IF common mode, LO running (V) | 0.147-0.171 | 0.151 (ss_cold) to 0.388 (ff_hot) | gain and compression |
| gain at 2.454 GHz, tt / ss_cold (dB) | 9.65 / 8.26 | 9.89 / 8.28 | compression (-40 dBm run) |
| gain at ff_cold, 2.48 GHz (dB) | 7.84 | 8.12 | gain |
| gain drop at -14 dBm, tt / ff_hot (dB) | 0.29 / 0.41 | 0.094 / 0.070 | compression |
| active power, tt (mW) | 2.38 | 2.75 | power |
| power-down current, ff_hot, LO stopped / running (uA) | 0.854 / 1.60 | 0.865 / 1.63 | pdcurrent |
| S11 at tt (dB) | -24.31 | -23.52 | s11 |

The table below gives the transistors' two-tone against the values quoted
in the review of item R5-1 for the circuit before. The run uses two tones
at -30 dBm each, at 2.454 and 2.455 GHz, with a 10 ps step cap (`signoff
sim signoff/lacmix.toml twotone --corner C -j 1`, every corner, extracted
core, with the settling of the signed-off wake-up times).

| Corner | IIP3 before (dBm) | IIP3 after (dBm) | IF common mode after (V) |
|---|---|---|---|
| tt | -1.5 | +2.48 | 0.259 |
| ss_cold | -0.4 | -0.28 | 0.151 |
| ss_hot | -2.1 | -1.60 | 0.179 |
| ff_hot | -2.6 | +5.03 | 0.388 |
| ff_cold | not quoted | +7.62 | 0.360 |

The plan's +2 dBm at tt holds by 0.48 dB. The 0.9 V corners gain little,
since the fixture's tail leaves them the common mode they had.

## 12. Wake-up

**The common-mode loop slewed VG for 0.24 us of the 0.46 us wake-up at
ss_cold.** In power-down VG is held at VDD. On release, the OTA's sink
(about 28 uA at ss_cold) and IVG pull it across CC1 + CC2 (12 pF) toward its
operating point, about 0.34 V below VDD with the LO running. The IF common
mode stays at 0 V until the switches conduct, 0.3 us after the release
(`signoff sim signoff/lacmix.toml wakeup --corner ss_cold`, extracted core
of b844f4b). The fix is a wake-up assist in lacmix_bias, which sinks
2.5 I0 from the VG net for a fixed time after the core starts. The time is
set by a 0.18 pF timer capacitor charged at I0 / 16, so the charge taken,
and with it the step in VG, does not depend on the bias current. The table
below gives the wake-up before and after the fix (`wakeup`, every corner,
extracted core). ff_hot overshoots by 15 mV for about 20 ns, inside its
wake-up time.

| Corner | Wake-up before (us) | Wake-up after (us) |
|---|---|---|
| tt | 0.236 | 0.160 |
| ss_cold | 0.464 | 0.280 |
| ss_hot | 0.395 | 0.221 |
| ff_hot | 0.143 | 0.139 |
| ff_cold | 0.135 | 0.144 |

**A first assist, switched by a detector on VG, cycled.** A PMOS with its
gate on VG enabled the sink while VG stood near VDD. With the LO running, VG
sits only 0.33-0.35 V under VDD, because the LO's peaks turn the switches
on, and there the detector was half on. The IF common mode cycled by 10 mV
with a period near 1 us, and the live run drifted 2.3 mV (`wakeup`, tt). The
timer has no path from VG, so it forms no loop.

**A 0.12 pF timer left 0.33 us at ss_cold.** The step then ended well above
the operating point, and the loop at its 3.3 MHz crossing did the rest.
0.18 pF gave 0.274 us at ss_cold and 0.133 us at ff_hot.

**With the assist, the wake-up time no longer bounds every run's
settling.** The first clean-clone CI with the settling cut to the new
wake-up times plus 10 % (`bash .ci/run`, clean clone of 5073ae6) printed no
t_wake_us at ss_hot. Its live reference run, started from the operating
point, drifted 1.33 mV across its window. The gain at ss_hot drifted
0.89 mV, and the offset seeds up to 0.73 mV at ss_cold. From the operating
point, VG must rise from its static value to its LO-running value (0.41 to
0.61 V at ss_hot, cmloop and gain benches), and the assist, being a sink,
does not speed that. The fix was settle_ss_cold at 0.40 us and
settle_ss_hot at 0.36 us. The live run at ss_hot then drifts 0.065 mV
(t_wake_us 0.221 us, unchanged), the gain at ss_hot and 2.400 GHz drifts
0.046 mV, and the offset over seeds 1-21 drifts at most 0.11 mV (`signoff
sim`, extracted core).

## 13. The assembled core

The five cells are drawn, and the core script places them in one top cell,
lacmix_core, and joins them with straight wires (no router). The macro's
rows are simulated from signoff's extraction of that cell, with the fingers
joined (`make extracted`). Each cell keeps its own configuration and row.

The floorplan puts the transconductor above the quad, with its drain pins
9 um over the quad's top edge and straight above the coupling capacitors
Cc. DP and DN therefore reach the top plates of Cc in about 12 um (metal3
down to a via stack, then TopMetal1 onto the plate). The LO enters from the
bottom edge straight up to the LO capacitors, on the side away from DP, DN
and the RF pins. The IF load and the OTA (mirrored top to bottom, with its
pins up) sit to the quad's left, with the IF pins on the left edge. The bias
cell sits to the quad's right, with PD and VDDB on the right edge. The RF
nets (GP, SP, DP, SBP and their N mirrors) leave on their own layers and
rise to the top edge outside the transconductor, with the lowest horizontal
on the outermost vertical, so no two routes of one side cross on one layer.
The quad's tracks carry VG, PDB and VDD across it. The OTA joins them at
their left ends, and the bias cell and the VDD strap at their right ends.

The table below gives the capacitances from the core's extraction before
lacmix.merge (`make coupling`, which runs `python3 -m lacmix.coupling` on
build/extracted/lacmix_core.spice, layout of c98e015). C_dd is C(P, Ap) -
C(P, An) - C(N, Ap) + C(N, An), and C_cd is the same sum with the
aggressor's two signs equal. They give what a differential and a
common-mode aggressor put on the victim pair differentially.

| Victim | Aggressor | C(P,Ap) fF | C(P,An) fF | C(N,Ap) fF | C(N,An) fF | C_dd fF | C_cd fF |
|---|---|---|---|---|---|---|---|
| DP/DN | LOP/LON | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| DP/DN | IFP/IFN | 0.0116 | 0.0713 | 0.0125 | 0.0589 | -0.0133 | 0.0115 |
| SBP/SBN | LOP/LON | 0.0073 | 0.0073 | 0.0073 | 0.0073 | 0.0000 | 0.0000 |
| SBP/SBN | IFP/IFN | 39.55 | 38.91 | 38.62 | 38.65 | 0.66 | 1.19 |

The core measures 357.0 um x 276.5 um, or 0.0987 mm2 (LEF and signoff's
lacmix_core.area_um2). The review's estimate of about 0.8 fF of LO coupling
on each fold node assumed routes over the LO capacitors. With the drains
facing Cc no route crosses one, and the extraction holds no capacitor
between DP or DN and either LO net. SBP and SBN meet the IF nets inside the
quad, where their tracks share one stack with the IF tracks, with VDD
shields between the pairs. That is the quad's own drawing, unchanged.

The table below gives the routes' share of each net (the core's extraction
less the cells' own, capacitors only) against the estimates that it
replaces in the top level.

| Net | Route (fF) | Estimate (fF) |
|---|---|---|
| DP | 14.5 | 15 |
| SBP | 11.1 | 5 |
| SP | 12.9 | 4 |
| GP | 4.5 | 4 |
| LOP | 9.2 | 4 |
| IFP | 4.4 | 7.5 |
| VG | 13.6 | 11 |
| IGM | 17.9 | 15 |
| PDX | 18.8 | 15 |
| PDB | 13.5 | 15 |
| IOTA | 8.0 | 7.5 |
| VREF | 8.7 | 7.5 |
| CMS | 3.7 | 7.5 |

The fold tank peaks at 2.445 GHz at tt on the assembled core (`signoff sim
signoff/lacmix.toml fold_tank --corner tt`).

**The flat extraction made every time step three times slower.** The
core's extraction holds 987 capacitors, 738 of them couplings under 1 fF
between inner nets of the resistor arrays and device strips of the IF load
and the bias cell. They filled the sparse matrix's factors. 40 ns of the
gain deck at tt took 25.2 s, against 6.9 s on the three cells' extractions
before, and factoring took 15.5 s of it against 0.3 s (ngspice `rusage`, the
same 5101 time points). The gain at tt ran 6 minutes. The first fix was in
lacmix.merge, which moves each coupling under 1 fF that does not join two
ports of its subcircuit to VSS at both ends. Every node keeps its total
capacitance, and the couplings between the core's ports (DP, LOP, IFP and
the rest) all stay. 40 ns then took 8.5 s. The gain at tt and 2.454 GHz read
9.7984 dB against 9.7961 dB on the unreduced extraction, and the IF
amplifier's headroom read 0.16444 V on both (`signoff sim ... gain --corner
tt`, assembled core). The whole sign-off on that netlist summed 196
core-minutes (`signoff run signoff/lacmix.toml -j 8`, user time), over the
180 of the budget. The drawn resistors, 64 rsil bars where the schematics
had 13, each with its own internal nodes, add about 320 equations (794
against 417) and their model's evaluation. With the resistors swapped for
plain ones, in a timing trial only, 40 ns took 5.1 s.

**A 5 fF floor moved the wake-up by 9 %.** Raising the floor to 5 fF cut
the sign-off to 170.9 core-minutes, but it also moved couplings between
named nets of the bias cell (the wake-up timer NT to VPB 3.9 fF, VREF to
VPB 4.9 fF). bias_wake at ss_cold read 0.176 us unreduced, 0.1755 us at
1 fF and 0.192 us at 5 fF, and the macro's wake_up read 0.285 against
0.303 us (`signoff sim signoff/lacmix.toml bias_wake`, every corner, and the
two whole sign-off runs). The floor stays at 1 fF. What is left out instead
is exact. Every device with all its terminals on one net is left out (20 MOS
dummies tied whole to a rail and 6 resistor dummies on VSS), since with no
voltage across them they carry no current, charge or noise. The IF load was
also drawn again with fewer, longer resistor bars (below). With both, the
sign-off of c98e015 sums 178.4 core-minutes for all of `make test` (`bash
.ci/run`, clean clone).

**The heads of the drawn resistors moved VREF by 3.6 mV.** The kit's rsil
model adds a contact head at each bar end, so a resistor drawn as several
bars in series reads more than one bar of the same length. RM2 (eleven
bars) gained more than RM1 (four), V_m rose, and VREF fell 3.6 mV at tt on
the bias cell's extraction. On the assembled core the IF amplifier's
headroom at ff_hot read 0.2018 V, over its 0.2 V ceiling (`gain`, ff_hot,
all three f_RF), and the gain drop at ss_cold read 0.1762 dB, over its
0.176 dB (`compression`, ss_cold). RM2 was made 4.5 um shorter (366.5 um,
with the trim bar at 29.0 um) in the schematic and the drawing. The headroom
then reads 0.1991 V at ff_hot and 0.1015 V at ss_hot at -14 dBm (`signoff
sim`, assembled core). At 3.5 um shorter, the gain drop at ss_cold read
0.1703 dB. The IF load's resistors were drawn shorter by a bar for the same
heads. The schematic splits each into the drawn bars, and each chain equals
at tt the one bar it replaced (first 6 x 27.25 um for R_a and 10 x 34.45 um
for the sense pair, then the longer bars described below).

**The loop-gain bench needs the VG wire cut, and the core holds that
wire.** The OTA's output and the switches' gate bias are one net inside the
drawn core. lacmix.breakloop writes lacmix_core_open from the core's
extraction. The quad's gate feeds and replicas and the bias cell's two
sinks go on a port VGI, and the rest of VG (the OTA and every extracted
capacitor) on VGO. Any other device on VG, or a count that differs, is
refused. Joined again, the copy is the extraction itself, which a
known-answer test checks. Only the cmloop bench uses it, and it reads a
cm_phase_margin of 75.0 deg at 6.58 MHz at tt (`cmloop`, tt).

**The first assembly failed DRC on metal5 spacing (M5.f).** The VDD rail
under the OTA ran 0.5 um from the OTA's wide capacitor plates, where wide
metal5 needs 0.6 um. The rail was moved 0.5 um lower, 1 um from the plates,
and DRC is clean (`signoff run signoff/lacmix_core.toml`).

**The OTA's pins were labels inside the cell.** They were brought to its
outline, with CMS, VG and PDB on one edge, VREF and IOTA on the next, and
VDD on the capacitors' metal5. Its rows did not change, with ota_gm at
709.8 / 755.0 / 649.3 uS before and after (`signoff run
signoff/lacmix_ota.toml`).

**The IF load's resistors were redrawn as long bars.** Each rsil instance
brings its own nodes and a model evaluation to every time step, and the IF
load's 36 bars took a quarter of the sign-off's simulation time. The bars
now lie across the cell. R_a is two 2 um x 84.35 um bars a side, and the
sense pair four 0.5 um x 88.12 um bars a side. Each pair is interleaved
A B B A with both chains running the same way, and each array has a dummy at
each end (16 bars, and 64 to 44 rsil on the core). Each chain still reads as
the single bar at tt, with R_a at 593.6 ohm and the sense resistor at
4817 ohm on the cell's extraction. Three sense bars would need 118 um each.
The four need 88.12 um with EXTBlock 0.31 um off the ring's pSD, so the cell
grew from 86.4 um to 91.3 um wide, all on the right. The pin patches of the
IF tracks moved to the new edge, and the other pins and the height stayed.
The core's LEF was written again, and its IF pins now end where the IF
load's first via2 sits on the track, 1 um into the cell. The table below
gives the rows before and after (`signoff run signoff/lacmix_ifload.toml`,
`signoff run signoff/lacmix_core.toml`). ifload_pole moves a little because
there are fewer heads, whose share of the chain changes over the corners.

| Row | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|
| ifload_pole (MHz) | 27.53 / 25.91 / 29.78 | 27.53 / 25.81 / 29.92 |
| core_supply_current (mA) | 2.701 / 1.759 / 3.865 | 2.701 / 1.757 / 3.870 |

The sign-off of the assembled core was `bash .ci/run` with an empty HOME on
a clean clone of c98e015. Every configuration ended SIGNOFF PASS, and
`signoff run signoff/lacmix.toml` met 28 of 28 rows and caught both planted
faults, in 1633 s on 8 cores and 178.4 core-minutes. The table below
compares it with the run of d0b3eb5 on the three cells' extractions and the
route estimates. The figures moved little.

| Figure | d0b3eb5 | c98e015 |
|---|---|---|
| worst gain (dB) | 8.042 | 7.918 (ss_cold) |
| worst S11 (dB) | -13.81 | -13.84 |
| compression at ss_hot (dB) | 0.2893 | 0.2837 |
| wake-up (us) | 0.139-0.280 | 0.136-0.284 |
| phase margin (deg) | 61.9-88.7 | 62.3-89.0 |

In the run of c98e015 the IF amplifier's headroom reads 0.1174 V at
-40 dBm and 0.1013 V at -14 dBm at worst (ss_hot), and 0.1993 V at most
(ff_hot). The active power is 2.729 mW. The offset over the 40 seeds at
ss_cold has a sigma of 0.280 mV and a mean of -0.0032 mV, so the assembly
adds no systematic offset. The previous run read 0.359 and 0.027 mV on
another netlist, with the bias and IF load on their schematics and the
dummies in, so its seeds drew other samples.

## 14. Release 1.0

This section covers the datasheet's runs, a fresh machine and the house
style. The model's wake-up and large-signal notes are in section 6. The
datasheet's runs were made by the `make datasheet` targets of the working
tree of 8eba7c4's parents (build/datasheet, extracted core), one target at a
time with `SIGNOFF_JOBS=3`, and read by `python3 -m lacmix.datasheet`.

**`make typ` could not install its packages with only the system Python.**
Debian's Python refuses `pip install` outside a virtual environment, which
was seen with a minimal PATH. The Makefile now builds build/venv from
requirements.txt with /usr/bin/python3 (SYSTEM_PYTHON) and puts its bin
folder first on its PATH, so every bench's post and every test runs in it.
.ci/run calls `make venv` and then `make test`.

**The slow corners' power sweep did not settle.** With the gain bench's own
settling (0.5 us above -20 dBm) the IF common mode at ss_cold and ss_hot
still drifted 4.6 to 37 mV across the 500 ns window at every level above
-30 dBm, so 10 of their 12 runs gave no figure. At those corners the loop
has VG near the top of its range and pulls the common mode back slowly. A
probe at ss_cold and -6 dBm settled 2 us and drifted 0.0003 mV (`signoff sim
signoff/lacmix.toml gain --corner ss_cold --at prf=-6 --at
tsettle_min=2u`). The gain and two-tone decks now take tsettle_min, 0 by
default, so the sign-off's runs are unchanged. The slow corners' sweep
(psweep_slow) settles 2 us, and its runs drift 0.005 mV at most.

**The headroom rows stopped the power sweep.** Above P1dB the IF amplifier's
headroom rows miss, and `signoff sim` exits 1 for a missed row, so make
stopped before P1dB was read. The sweep's recipe now stops only on another
status, and lacmix.twotone still reads every run and fails on one without
its figures.

**The two-tone drift check read the beat.** The drift is the change of the
common mode's mean from the first half of the window to the second. Over
the 1 us window the 1 MHz beat of the two tones adds up to 4/pi of its
amplitude to it. At tt and -25 dBm a run settled for 0.5 us read -1.16 mV
and was refused, while the IIP2 seeds, settled for 0.18 us, read 0.31 to
0.37 mV and passed. With the beat and its harmonics up to 8 MHz fitted out
beside a straight line (measure.drift_without), the -25 dBm run reads
-0.74 mV and the seeds -0.99 to -1.07 mV. The two-tone post now reads the
drift that way, and the seeds settle 0.5 us, as the two-tones do.

**The compression comes from the common-mode loop running out of range.**
The table below gives the power sweep at 2.454 GHz (datasheet runs psweep
and psweep_slow). VG reaches the top of its range between -6 and -3 dBm.
From there the rectified current of the switches raises the IF common mode,
the IF amplifier's headroom goes negative, and the gain falls. At ss_cold
and ss_hot the gain first dips by up to 0.9 dB at -10 to -6 dBm and rises
again as the common mode rises. P1dB is read at the first crossing of the
1 dB line.

| Corner | Gain at -30 dBm (dB) | P1dB (dBm) | VG at -30 / 0 dBm (V) | IF common mode at -30 / 0 dBm (V) |
|---|---|---|---|---|
| tt | 9.80 | -2.12 | 0.647 / 0.981 | 0.258 / 0.756 |
| ss_cold | 8.16 | 0.51 | 0.555 / 0.885 | 0.151 / 0.615 |
| ss_hot | 10.36 | -2.17 | 0.612 / 0.882 | 0.179 / 0.765 |
| ff_hot | 10.57 | -3.51 | 0.752 / 1.079 | 0.387 / 0.897 |
| ff_cold | 8.15 | -1.48 | 0.678 / 1.082 | 0.360 / 0.701 |

Read as a waveform, the run at ss_cold and 0 dBm (psweep_slow) has a
1.05 V IF amplitude with its third harmonic 25 dB down, and each IF pin
swings from 0.08 to 1.12 V on the 0.9 V supply. The switches' sources ride
the fold tank's RF swing above VDD, so past P1dB the IF pins follow them.
No row bounds the largest RF input, and the datasheet gives none.

**The transistors' IIP3 at ss_hot is under the model's.** The two-tones
read 2.40 to 2.69 dBm at tt and -1.83 to -1.32 dBm at ss_hot, the corner
of the lowest IIP3 in the sign-off's iip3 row, at -35, -30 and -25 dBm a
tone (datasheet runs twotone_tt and twotone_ss_hot). The products stand
82.8 and 82.9 dB over the one-tone numerical floor at -30 dBm. The iip3 row
is a stretch row judged on the model, which reads 0.67 dBm at ss_hot, so
the model's IIP3 is about 2 dB high there. IIP2 from the 1 MHz beat reads
48.6 to 88.9 dBm over the 10 seeds at tt, with a median of 64.9 dBm
(datasheet run iip2).

**The datasheet's runs cost about 410 core-minutes.** Each run's time on
this 8-core machine, loaded with other work, sums to 101.6 core-minutes for
the fast corners' sweep, 145.4 for the slow corners' at 2 us, 71.6 for the
IIP2 seeds, 50.1 for the two-tones and floors, 23.7 for the band and
supply points, and about 20 for the model's sweeps.

**The house style changed nothing simulated.** Each restyled schematic
netlists equal to before with comments removed, and each SPICE file is
token-equal once comments are removed. Every cell's GDS and the core's are
equal by KLayout's LayoutDiff, and the core's LEF is byte-equal. Every TOML
file reads as the same dictionary, and layout/png.py has the same syntax
tree with docstrings removed. Each fault patch makes the same change on the
restyled files, and the patched netlists and GDS are equal to the old
patches' results. The Python sources and tests have the same syntax trees
once docstrings are removed. The sign-off's figures after the style pass
are in the README's results. The clean-clone CI runs of 8eba7c4 and
538918c gave a table identical, row for row and corner for corner, to that
of c98e015 (`python3 -m lacmix.results` on each run's values.csv), model
rows included.

**The sign-off printed 308.2 and 321.2 core-minutes against 178.4 before.**
Both runs ended SIGNOFF PASS, in 2799 and 2802 s on 8 cores, the second on
a quiet machine. Of the decks, only the model bench grew, by about 23
CPU-seconds over the five corners (its wake-up blocks). One gain run at tt
and 2.454 GHz takes 145 CPU-seconds on c98e015's tree and 148 s on today's
on an idle machine, and 208 s inside the CI run of 8eba7c4. That points to
this machine's slowdown with eight cores busy, though only the gain run was
timed both ways. The excess stands in the pending list until a cut brings
the sum under 180 here.
