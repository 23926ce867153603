# lacmix design review table

The project's record of the faults found in the plan: for each, the bench,
figure or test that shows it closed, and its status. DR1 to DR12 are the
review of the plan (lacmix design review of the plan); R2-1 and R2-2 are the
cases of the second review of the plan. "Closed" means the named run was made
and shows it; "open" items stand in signoff/pending.

| Fault | What shows it closed | Status |
|---|---|---|
| DR1 IGM flowed the wrong way | lacmix_bias sources IGM from a PMOS mirror (MPGM) into the NMOS replica of lacmix_gm; the gain bench prints i_gm_ma, the input device's drain current, at every corner | STATUS_DR1 |
| DR2 a 5T OTA could not reach VG | VG from a diode-connected PMOS replica of a switch fed by IVG; the OTA (current-mirror, single stage) steers a correction into VG; vg_v and if_cm_v printed by the gain bench (LO running) and vg_static_v and if_cm_static_v by the cmloop bench (LO static) at every corner | STATUS_DR2 |
| DR3 switches starved at -14 dBm | the compression row at every corner; p1db_dbm from a power sweep | STATUS_DR3 |
| DR4 the sense network loaded the IF | superseded by R2-2: R_a to VSS, 5 kohm sense to CMS; the gain row; the quad block bench | STATUS_DR4 |
| DR5 the IF amplifier fixture in the measured supply | the fixture has its own source VFIX in every bench; power and pdcurrent read the macro's VDD source only | STATUS_DR5 |
| DR6 no buffered PD out of the bias cell | lacmix_bias gives PDX and PDB from a two-inverter buffer; the pdcurrent row and its PD-at-VDD/2 run (i_pd_mid_ua) | STATUS_DR6 |
| DR7 the model left out the input network | waits for the model (model_agreement) | open: the model is not built yet |
| DR8 LO-running transients started unsettled | every LO-running bench settles before a 500 ns window and prints cm_drift_mv; lacmix.post prints no row figure when it exceeds 1 mV (tests/test_post.py: the drifting case) | STATUS_DR8 |
| DR9 operating-point benches in the zero state | the bias_startup row (a VDD sweep from 0 at every corner); every .op/.ac bench prints ibias_ua and no figure with the bias off (tests/test_post.py: the bias-off case) | STATUS_DR9 |
| DR10 rsil's temperature coefficient | gain and compression rows at every corner; IF pole printed by the quad_cmloop block bench | STATUS_DR10 |
| DR11 switch mismatch becomes offset | the if_offset row, 40 seeds at ss_cold | STATUS_DR11 |
| DR12 the CI budget | CI's measured time and the slowest bench, in each closing note | STATUS_DR12 |
| R2-1 the wake-up row passes when the bias never starts | tb_wakeup.sp runs the corner's live active state first; lacmix.post prints t_wake_us only when the released run ends within 2 % (bias current) and 10 mV (IF common mode) of it, and every LO-running bench prints ibias_ua and no figure with the bias off | STATUS_R21 |
| R2-2 no voltage left for the common-mode sense | lacmix_ifload returns each R_a to VSS and senses through 5 kohm from each pin to CMS with 1.25 kohm from CMS to VSS (CMS = V_CM/3); if_cm_v and vg_v printed by the gain bench | STATUS_R22 |
