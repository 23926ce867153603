# lacmix design review table

The project's record of the faults found in the plan: for each, the bench,
figure or test that shows it closed, and its status. DR1 to DR12 are the
review of the plan (lacmix design review of the plan); R2-1 and R2-2 are the
cases of the second review of the plan; R3-1 to R3-8 are the review of the
first cut, before the core was drawn. "Closed" means the named run was made
and shows it; "open" items stand in signoff/pending.

| Fault | What shows it closed | Status |
|---|---|---|
| DR1 IGM flowed the wrong way | lacmix_bias sources IGM from a PMOS mirror (MPGM) into the NMOS replica of lacmix_gm; the gain bench prints i_gm_ma, the input device's drain current, at every corner | closed: i_gm_ma 0.528 (ss_cold) to 1.126 (ff_hot) mA, 0.789 at tt (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR2 a 5T OTA could not reach VG | VG from a diode-connected PMOS replica of a switch fed by IVG; the OTA (current-mirror, single stage) steers a correction into VG; vg_v and if_cm_v printed by the gain bench (LO running) and vg_static_v and if_cm_static_v by the cmloop bench (LO static) at every corner | closed for the loop: vg_v 0.437-0.746 V with the LO running and the IF common mode 0.322-0.370 V over the corners; with the LO static VG reads 0.261 V at ss_cold and 0.328 V at ss_hot, under the plan's 0.4 V (0.3 V of OTA range plus 0.1 V), and the loop still holds (cm_phase_margin 91.7 deg worst) (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23); the static figure stays open (pending) |
| DR3 switches starved at -14 dBm | the compression row at every corner; p1db_dbm from a power sweep of the gain bench at tt, -40 to 0 dBm (a recorded run of `make datasheet`, `python3 -m lacmix.twotone --p1db`) | closed: gain_drop_db at most 0.060 dB (ff_hot) against 1 dB (`bash .ci/run`, clean clone of db71da7, extracted core); P1dB -1.69 dBm at tt on the pin-referred gain (-2.91 dBm on the gain referred to the source), the gain within 0.2 dB of its small-signal value up to -8 dBm (`signoff sim signoff/lacmix.toml gain --corner tt --at frf=2.454e9 --at prf=-40,...,0`, extracted core); the model's P1dB, -4.0 dBm, stands 2.3 dB under it (pending) |
| DR4 the sense network loaded the IF | superseded by R2-2: R_a to VSS, 5 kohm sense to CMS; the gain row; the quad block bench | closed: gain 8.12-11.37 dB over the corners (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23); differential load 991 ohm read by the quad_cmloop block bench (tt, extracted core) |
| DR5 the IF amplifier fixture in the measured supply | the fixture has its own source VFIX in every bench; power and pdcurrent read the macro's VDD source only | closed: p_active_mw 3.17 mW and i_pd_ua 0.680 uA read the macro's VDD source only (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR6 no buffered PD out of the bias cell | lacmix_bias gives PDX and PDB from a two-inverter buffer; the pdcurrent row and its PD-at-VDD/2 run (i_pd_mid_ua) | closed: i_pd_ua 0.680 uA and i_pd_mid_ua 6.97 uA at ff_hot (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR7 the model left out the input network | the model carries the RF port as a fitted series R, L, C and its transconductance acts on the capacitor's voltage (the input network), and the fold node's tank and share; both fitted from the front and back block runs with Lg, Ls, LFA, LFB, Cc and the 100 ohm source in place; the model bench prints gain_error_db and the error with each part left out (dr7_no_input_network_error_db, dr7_no_fold_tank_error_db) | closed: gain_error_db 0.005-0.094 dB over the five corners; without the input network 2.30-4.25 dB, without the fold tank 0.74-1.10 dB, at every corner more than the model leaves (`bash .ci/run`, clean clone of a8322d8, extracted core; design notes, model) |
| DR8 LO-running transients started unsettled | every LO-running bench settles before a 500 ns window and prints cm_drift_mv; lacmix.post prints no row figure when it exceeds 1 mV (tests/test_post.py: the drifting case) | closed: every LO-running bench prints cm_drift_mv; at most 0.0012 mV in the gain runs (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR9 operating-point benches in the zero state | the bias_startup row (a VDD sweep from 0 at every corner); every .op/.ac bench prints ibias_ua and no figure with the bias off (tests/test_post.py: the bias-off case) | closed: ibias_min_ua 151-291 uA at the five corners (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23); the supply ramps of R3-7 beside it; a missing start-up does not show in DC (leakage starts the core), so the planted start-up fault is aimed at the bias_wake row |
| DR10 rsil's temperature coefficient | gain and compression rows at every corner; IF pole printed by the quad_cmloop block bench | closed for the rows: gain and compression met at every corner (`bash .ci/run`, clean clone of db71da7, extracted core); IF pole 20.1-43.5 MHz over the five corners with R_a 541 ohm and C_L 5.9 pF (`quad_cmloop`, block bench on ideal bias, schematic); with R_a 597 ohm and C_L 5.3 pF it reads 29.3 MHz at tt (`quad_cmloop`, extracted core); the other corners were not re-run |
| DR11 switch mismatch becomes offset | the if_offset row, 40 seeds at ss_cold | closed: sigma of vos_mv 0.567 mV over 40 seeds at ss_cold (`bash .ci/run`, clean clone of db71da7, extracted core, 2026-12-23) |
| DR12 the CI budget | CI's measured time and core-minutes (.ci/run prints both), and the slowest bench, in each closing note | open against the plan's 200 core-minutes (pending), met against the 300 of review R3-8: `bash .ci/run` on a clean clone of a8322d8 with the extracted core and the model bench took 2114 s on 8 cores and 248.0 core-minutes (offset 65, wakeup 65, gain 41, model 36, compression 26, each run's time from its folder); the slowest bench is wakeup, about 13 minutes a corner; on 2 cores the run would take about 2 hours |
| R2-1 the wake-up row passes when the bias never starts | tb_wakeup.sp runs the corner's live active state first; lacmix.post prints t_wake_us only when the released run ends within 2 % (bias current) and 10 mV (IF common mode) of it, and every LO-running bench prints ibias_ua and no figure with the bias off | fixed: the live reference and the two guards, with tests/test_post.py cases for a drifting and a dead-bias run |
| R2-2 no voltage left for the common-mode sense | lacmix_ifload returns each R_a to VSS and senses through 5 kohm from each pin to CMS with 1.25 kohm from CMS to VSS (CMS = V_CM/3); if_cm_v and vg_v printed by the gain bench | fixed: IF common mode 0.327-0.369 V with the LO running; gain 6.83-8.83 dB (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| R3-1 lacmix_quad had no VSS port | lacmix_quad has VSS (and PDB) ports; its gate-feed rsil bodies sit on VSS; the drawn cell's substrate ring is on VSS; the top level and the quad block benches connect them | closed: `signoff run signoff/lacmix_quad.toml` passes drc, lvs and pex with the ring on VSS; the quad block benches run on the new ports (`quad_cmloop`, tt, extracted core: 94.5 deg, loop gain 11.9 dB) |
| R3-2 power-down with the LO running: 47.4 uA, gates to VDD + 0.29 V | MPS, a 40 um PMOS across the two gate groups, on in power-down; the pdcurrent bench prints i_pd_lo_ua and vmax_pd_lo_v, the largest voltage across any two terminals of any sg13_lv device (a 200 ns run with the LO running, every node saved over its last 20 ns); project rows pd_lo_current (<= 20 uA) and pd_lo_vmax (<= 1.32 V) at ff_hot | closed: 1.43 uA and 1.246 V (a switch, gate to IF drain) at ff_hot on the extracted core (`bash .ci/run`, clean clone of db71da7); 1.55 uA and 1.2485 V on the schematic (`signoff sim signoff/lacmix.toml pdcurrent --corner ff_hot`) |
| R3-3 fold tanks above the band | bench fold_tank (differential impedance at DP/DN, LO static in balance, whole macro on the extracted core) prints f_peak_ghz; project row fold_tank (2.35-2.55 GHz) at every corner; LFA 28 nH and LFB 26 nH; the comment in spice/lacmix.spice corrected | closed: the peak sat at 2.85 GHz with 20/18 nH and now at 2.43-2.46 GHz over the five corners (`bash .ci/run`, clean clone of db71da7, extracted core) |
| R3-4 gain margin 0.83 dB | project rows gain_budget (>= 7.5 dB at every corner and band edge), compression_budget (<= 0.5 dB) and s11_budget (<= -10 dB); the re-centred tanks and R_a 597 ohm (C_L 5.3 pF keeps the IF pole) | closed: gain 8.12 dB worst (ff_cold, 2.48 GHz) to 11.37 dB (ss_hot, 2.40 GHz); gain drop 0.060 dB worst (ff_hot); S11 -13.8 dB worst (ff_cold) (`bash .ci/run`, clean clone of db71da7, extracted core). R_a bought the step from 7.38 to 8.12 dB at ff_cold, 2.48 GHz; the tanks the step from 8.28 to 9.27 dB at tt (design notes, whole mixer) |
| R3-5 the Gm replica one finger outside the array | MR is four of M1's fingers, drawn at the centre of the M1/M2 row (IGM 160 uA); project row gm_current_spread in the Gm cell's own configuration: sigma/mean of one input device's current over 20 seeds at ss_cold, <= 6 % | closed: 5.5 % on the drawn cell's extraction (`signoff run signoff/lacmix_gm.toml`); the schematic reads 7.1 %, since the kit draws one length error a multi-finger instance (design notes, simulation cost) |
| R3-6 quad block benches with 5 nH folds | the inductor values are .param lines in spice/lacmix.spice, which every block bench includes | closed: no block bench sets an inductor value of its own (`grep inductor_q10 benches/blocks`) |
| R3-7 the DC sweep cannot catch a missing start-up | bench bias_ramp: supply ramps of 10 ns and 1 us from 0 V, PD low; project row bias_ramp (least bias current over the last 0.5 us, >= 10 uA) at every corner; the planted start-up fault (both injectors removed) stays on bias_wake, the shorter bench, which catches it | closed: 152-293 uA over the corners (`bash .ci/run`, clean clone of db71da7); with the fault, 0.019 uA at ss_cold on bias_ramp and no settling on bias_wake (`signoff sim signoff/lacmix.toml bias_ramp bias_wake`, schematic); the sign-off run's faults check caught it on bias_wake |
| R3-8 CI cost with the extracted core | where the time went: a finger-by-finger extraction costs about four times the schematic in every transient (gain at tt: 13.0 against 3.1 minutes); the drawn cells' fingers are joined in the netlist the macro simulates (lacmix.merge), every capacitor kept; .ci/run prints the core-minutes summed over runs | closed: 2103 s on 8 cores and 239.4 core-minutes on the extracted core (`bash .ci/run`, clean clone of db71da7), under 60 minutes and 300 core-minutes; nothing the specification's part 3 fixes was cut, so no figure moved by a cut |

## Departures from the plan

What the built circuit does otherwise than the architecture, and why:

- lacmix_ifload returns each R_a to VSS and senses the common mode through
  5 kohm from each IF pin to CMS with 1.25 kohm from CMS to VSS (R2-2).
- The quad's replica has its gate on the switch gate nodes (DC-fed from VG
  through the gate resistors), so it sees the LO as the switches do; IVG is
  10 uA, not 40 uA, and the replica a quarter as wide, which raised the
  common-mode loop gain above 0 dB at ss_cold (lacmix design notes, whole
  mixer).
- The transconductor's input devices, their drains near VDD, carry about 19 %
  more per finger than the replica diode at L = 0.13 um (lacmix design notes,
  transconductor): 17:4 in fingers gives 0.8 mA on 160 uA.
- The transconductor's replica is four of M1's fingers at the centre of the
  M1/M2 row, fed 160 uA (the plan: a 1:20 diode on 40 uA), review R3-5.
- lacmix_quad has a PDB port and MPS, a power-down short across its two gate
  groups (review R3-2), and a VSS port (R3-1).
- The fold inductors are 28 nH (LFA) and 26 nH (LFB), which centre the one tank
  that Cc makes of each side's two nodes (R3-3).
- The drawn cells are simulated from their extraction with the fingers that
  stand in parallel joined (R3-8).
- The model (architecture, model) adds two parameters to the plan's: kc, the
  commutation efficiency beside the tanh width vlo, since the quad converts up
  to 3 % more than the square-wave 2/pi that a static fold share allows; and
  isat, the switches' compression, since the transconductor's alone left the
  model's IIP3 2.6 dB over the transistors'. The fold tank is one node a side
  (LFA || LFB with the capacitance beyond it and the switches' conductance),
  read while the LO runs; the transconductance is split at the fold nodes as a
  Norton current (lacmix design notes, model).
