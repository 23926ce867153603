# lacmix design review table

The project's record of the faults found in the plan: for each, the bench,
figure or test that shows it closed, and its status. DR1 to DR12 are the
review of the plan (lacmix design review of the plan); R2-1 and R2-2 are the
cases of the second review of the plan; R3-1 to R3-8 are the review of the
first cut, before the core was drawn. "Closed" means the named run was made
and shows it; "open" items stand in signoff/pending.

| Fault | What shows it closed | Status |
|---|---|---|
| DR1 IGM flowed the wrong way | lacmix_bias sources IGM from a PMOS mirror (MPGM) into the NMOS replica of lacmix_gm; the gain bench prints i_gm_ma, the input device's drain current, at every corner | closed: i_gm_ma 0.530 (ss_cold) to 1.130 (ff_hot) mA, 0.793 at tt (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR2 a 5T OTA could not reach VG | VG from a diode-connected PMOS replica of a switch fed by IVG; the OTA (current-mirror, single stage) steers a correction into VG; vg_v and if_cm_v printed by the gain bench (LO running) and vg_static_v and if_cm_static_v by the cmloop bench (LO static) at every corner | closed for the loop: vg_v 0.435-0.748 V with the LO running and the IF common mode 0.327-0.369 V over the corners; with the LO static VG reads 0.257 V at ss_cold and 0.323 V at ss_hot, under the plan's 0.4 V (0.3 V of OTA range plus 0.1 V), and the loop still holds (cm_phase_margin met) (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR3 switches starved at -14 dBm | the compression row at every corner; p1db_dbm from a power sweep | closed for the row: gain_drop_db at most 0.093 dB (ff_hot) against 1 dB (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22); p1db_dbm not built (pending) |
| DR4 the sense network loaded the IF | superseded by R2-2: R_a to VSS, 5 kohm sense to CMS; the gain row; the quad block bench | closed: gain 6.83-8.83 dB over the corners (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22); differential load 909 ohm read by the quad block bench |
| DR5 the IF amplifier fixture in the measured supply | the fixture has its own source VFIX in every bench; power and pdcurrent read the macro's VDD source only | closed: p_active_mw and i_pd_ua read the macro's VDD source only (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR6 no buffered PD out of the bias cell | lacmix_bias gives PDX and PDB from a two-inverter buffer; the pdcurrent row and its PD-at-VDD/2 run (i_pd_mid_ua) | closed: i_pd_ua and i_pd_mid_ua printed at ff_hot (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR7 the model left out the input network | waits for the model (model_agreement) | open: the model is not built yet |
| DR8 LO-running transients started unsettled | every LO-running bench settles before a 500 ns window and prints cm_drift_mv; lacmix.post prints no row figure when it exceeds 1 mV (tests/test_post.py: the drifting case) | closed: every LO-running bench prints cm_drift_mv; at most 0.0003 mV in the gain runs (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR9 operating-point benches in the zero state | the bias_startup row (a VDD sweep from 0 at every corner); every .op/.ac bench prints ibias_ua and no figure with the bias off (tests/test_post.py: the bias-off case) | closed: ibias_min_ua 68.9-131.9 uA at the five corners; a missing start-up does not show in DC (leakage starts the core), so the planted start-up fault is aimed at the bias_wake row (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR10 rsil's temperature coefficient | gain and compression rows at every corner; IF pole printed by the quad_cmloop block bench | closed for the rows: gain and compression met at every corner; IF pole 20.1-43.5 MHz (`quad_cmloop`, five corners, block bench on ideal bias) |
| DR11 switch mismatch becomes offset | the if_offset row, 40 seeds at ss_cold | closed: sigma of vos_mv 0.672 mV over 40 seeds at ss_cold (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| DR12 the CI budget | CI's measured time and the slowest bench, in each closing note | open: `bash .ci/run` took 63 minutes on 8 cores (3767 s for `make test`), about 400 core-minutes against 200; the slowest bench is wakeup, about 28 minutes a corner (a 1 us live run and a 4.1 us released run); a 1 us transient takes about 4-5 core-minutes against the plan's 2 (pending) |
| R2-1 the wake-up row passes when the bias never starts | tb_wakeup.sp runs the corner's live active state first; lacmix.post prints t_wake_us only when the released run ends within 2 % (bias current) and 10 mV (IF common mode) of it, and every LO-running bench prints ibias_ua and no figure with the bias off | fixed: the live reference and the two guards, with tests/test_post.py cases for a drifting and a dead-bias run |
| R2-2 no voltage left for the common-mode sense | lacmix_ifload returns each R_a to VSS and senses through 5 kohm from each pin to CMS with 1.25 kohm from CMS to VSS (CMS = V_CM/3); if_cm_v and vg_v printed by the gain bench | fixed: IF common mode 0.327-0.369 V with the LO running; gain 6.83-8.83 dB (`signoff run signoff/lacmix.toml`, schematic, 2026-12-22) |
| R3-1 lacmix_quad had no VSS port | lacmix_quad has VSS (and PDB) ports; its gate-feed rsil bodies sit on VSS; the drawn cell's substrate ring is on VSS; the top level and the quad block benches connect them | closed: `signoff run signoff/lacmix_quad.toml` passes drc, lvs and pex with the ring on VSS; the quad block benches run on the new ports (`quad_cmloop`, tt, extracted core: 94.5 deg, loop gain 11.9 dB) |
| R3-2 power-down with the LO running: 47.4 uA, gates to VDD + 0.29 V | MPS, a 40 um PMOS across the two gate groups, on in power-down; the pdcurrent bench prints i_pd_lo_ua and vmax_pd_lo_v, the largest voltage across any two terminals of any sg13_lv device (a 200 ns run with the LO running, every node saved over its last 20 ns); project rows pd_lo_current (<= 20 uA) and pd_lo_vmax (<= 1.32 V) at ff_hot | closed: 1.55 uA and 1.2485 V (switch MB1, drain to gate) at ff_hot (`signoff sim signoff/lacmix.toml pdcurrent --corner ff_hot`, schematic); the sign-off run's figures on the extracted core are in the README |
| R3-3 fold tanks above the band | bench fold_tank (differential impedance at DP/DN, LO static in balance, whole macro on the extracted core) prints f_peak_ghz; project row fold_tank (2.35-2.55 GHz) at every corner; LFA 28 nH and LFB 26 nH; the comment in spice/lacmix.spice corrected | closed: the peak sat at 2.85 GHz with 20/18 nH and now at 2.42-2.455 GHz over the five corners (`signoff sim signoff/lacmix.toml fold_tank`, extracted core) |
| R3-4 gain margin 0.83 dB | project rows gain_budget (>= 7.5 dB at every corner and band edge), compression_budget (<= 0.5 dB) and s11_budget (<= -10 dB); the re-centred tanks and R_a 597 ohm (C_L 5.3 pF keeps the IF pole) | closed on the runs named: gain 8.12 dB worst (ff_cold, 2.48 GHz) to 11.37 dB (ss_hot, 2.40 GHz); gain drop 0.054 dB at ff_hot (with R_a 541 ohm); S11 -13.8 dB worst (ff_cold) (`signoff sim signoff/lacmix.toml gain/compression/s11`, extracted core); the sign-off run's figures are in the README |
| R3-5 the Gm replica one finger outside the array | MR is four of M1's fingers, drawn at the centre of the M1/M2 row (IGM 160 uA); project row gm_current_spread in the Gm cell's own configuration: sigma/mean of one input device's current over 20 seeds at ss_cold, <= 6 % | closed: 5.5 % on the drawn cell's extraction (`signoff run signoff/lacmix_gm.toml`); the schematic reads 7.1 %, since the kit draws one length error a multi-finger instance (design notes, simulation cost) |
| R3-6 quad block benches with 5 nH folds | the inductor values are .param lines in spice/lacmix.spice, which every block bench includes | closed: no block bench sets an inductor value of its own (`grep inductor_q10 benches/blocks`) |
| R3-7 the DC sweep cannot catch a missing start-up | bench bias_ramp: supply ramps of 10 ns and 1 us from 0 V, PD low; project row bias_ramp (least bias current over the last 0.5 us, >= 10 uA) at every corner; the planted start-up fault (both injectors removed) stays on bias_wake, the shorter bench, which catches it | closed: 152-291 uA over the corners; with the fault, 0.019 uA at ss_cold on bias_ramp and no settling on bias_wake (`signoff sim signoff/lacmix.toml bias_ramp bias_wake`, schematic) |
| R3-8 CI cost with the extracted core | where the time went: a finger-by-finger extraction costs about four times the schematic in every transient (gain at tt: 13.0 against 3.1 minutes); the drawn cells' fingers are joined in the netlist the macro simulates (lacmix.merge), every capacitor kept; .ci/run prints the core-minutes summed over runs | see the README for the clean-clone CI run's minutes and core-minutes; nothing the specification's part 3 fixes was cut |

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
