v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=IFP}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=IFN}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=CMS}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=VSS}
T {lacmix_ifload: R_a from each IF pin to VSS is the load; a 5k/5k pair senses the common mode: CMS = V_CM, with no DC through the sense pair.} -600 -700 0 0 0 0.2 0.2 {}
T {Change from the R_a-to-CMS plan of the architecture (cells and ports): with R_a from each pin to a shared CMS, 2 x 0.7 mA through R_a/2 = 0.25 kohm already drops the whole 0.35 V common mode, so CMS sits at 0 V and the loop senses nothing.} -600 -680 0 0 0 0.2 0.2 {}
T {CMS is a differential virtual ground of the sense pair: the differential half-circuit load is R_a || 5k = 0.53 kohm, the common-mode load R_a / 2. No foot resistor: with the old 1.25 kohm foot (CMS = V_CM / 3) the IF common mode sat at 0.32-0.37 V, over what the IF amplifier's tail can take at 0.9 V.} -600 -660 0 0 0 0.2 0.2 {}
T {RAP1: R_a 2 um x 170 um = 597 ohm (7 ohm/sq + 2.3 ohm heads; 593.6 ohm in the kit's model at tt), drawn as two 2 um x 84.35 um bars in series (RAP1, RAP2) interleaved with RAN's: the added head, 4.5 ohm, comes off the length, so the two read as the single bar at tt. It sets the gain and, with the switch current, the common mode (0.25 mA a pin x R_a = 0.15 V at 0.9 V, 0.65 mA = 0.39 V at ff_hot); raised from 541 ohm (154 um) for the plan's 7.5 dB at ff_cold, where rsil is lowest (review R3-4); 2 um wide for matching (R_L part of the offset <= 2 mV). Two bars, the fewest that fit the cell: every rsil instance costs the macro's simulation its own nodes and a model evaluation at each time step} 80 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RAP1 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=RAP_1}
T {RAP2: bar 2 of R_a on IFP, as RAP1} 80 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=RAP2 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=RAP_1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=VSS}
T {RAN1: R_a on IFN, as RAP1} 580 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RAN1 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IFN}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=RAN_1}
T {RAN2: bar 2 of R_a on IFN, as RAN1} 580 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RAN2 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l7 lab=RAN_1}
C {lab_pin.sym} 500 130 0 1 {name=l8 lab=VSS}
T {RSP1: sense 0.5 um x 356.5 um = 5.0 kohm (4.82 kohm in the kit's model at tt): 8x R_a, so it costs 0.9 dB of load. Drawn as four 0.5 um x 88.12 um bars in series (RSP1 to RSP4) interleaved with RSN's; the three added heads, 18 ohm each, come off the length, so the four read as the single bar at tt. Four bars, the fewest whose length lies across the cell (three would need 118 um)} 80 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RSP1 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l9 lab=IFP}
C {lab_pin.sym} 0 830 0 1 {name=l10 lab=RSP_1}
T {RSP2: bar 2 of the sense resistor on IFP, as RSP1} 80 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RSP2 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l11 lab=RSP_1}
C {lab_pin.sym} 0 930 0 1 {name=l12 lab=RSP_2}
T {RSP3: bar 3 of the sense resistor on IFP, as RSP1} 80 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RSP3 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l13 lab=RSP_2}
C {lab_pin.sym} 0 1030 0 1 {name=l14 lab=RSP_3}
T {RSP4: bar 4 of the sense resistor on IFP, as RSP1} 80 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=RSP4 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l15 lab=RSP_3}
C {lab_pin.sym} 0 1130 0 1 {name=l16 lab=CMS}
T {RSN1: sense on IFN, as RSP1} 580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 800 0 0 {name=RSN1 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 1 {name=l17 lab=IFN}
C {lab_pin.sym} 500 830 0 1 {name=l18 lab=RSN_1}
T {RSN2: bar 2 of the sense resistor on IFN, as RSN1} 580 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=RSN2 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l19 lab=RSN_1}
C {lab_pin.sym} 500 930 0 1 {name=l20 lab=RSN_2}
T {RSN3: bar 3 of the sense resistor on IFN, as RSN1} 580 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1000 0 0 {name=RSN3 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 1 {name=l21 lab=RSN_2}
C {lab_pin.sym} 500 1030 0 1 {name=l22 lab=RSN_3}
T {RSN4: bar 4 of the sense resistor on IFN, as RSN1} 580 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1100 0 0 {name=RSN4 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1070 0 1 {name=l23 lab=RSN_3}
C {lab_pin.sym} 500 1130 0 1 {name=l24 lab=CMS}
T {CLA: half of C_L, 39.87 um x 39.87 um = 2.39 pF, top plate on IFP; with CLB, the other half with its top plate on IFN, each IF pin carries one top and one bottom plate, and the two hold the 4.78 pF of one 56.4 um x 56.4 um capacitor, area and edge counted. C_L = 4.8 pF across the IF pins (9.6 pF a half-circuit, plus CCP or CCN's 1 pF and about 0.25 pF of switch drains and IF amplifier; cut from 5.3 pF when CCP and CCN came in, so R_a C and the IF pole stay where they were): IF pole near 29 MHz at tt, the middle of 18-45 MHz on a log scale, so the 0.73x-1.35x rsil spread and the cmim spread stay inside. Differential only: it keeps the IF pole out of the common-mode loop} 80 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CLA model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 0 2030 0 1 {name=l26 lab=IFN}
T {CLB: the other half of C_L, as CLA, top plate on IFN} 580 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CLB model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l27 lab=IFN}
C {lab_pin.sym} 500 2030 0 1 {name=l28 lab=IFP}
T {CS: CMS filter 18 um x 18 um = 0.5 pF: with the 2.5 kohm of the sense pair a 127 MHz pole that strips the 2 f_LO common-mode ripple before the OTA, far above the CM loop crossing} 1080 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=CS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l29 lab=CMS}
C {lab_pin.sym} 1000 2030 0 1 {name=l30 lab=VSS}
T {CCP: 26 um x 26 um = 1.0 pF from IFP to VSS: filters the 2 f_LO common-mode ripple on the pin (8 mV more of the IF amplifier tail's least headroom); its common-mode pole with R_a / 2 sits near 270 MHz, 2 deg of the loop's phase margin at ff_hot} 1580 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l31 lab=IFP}
C {lab_pin.sym} 1500 2030 0 1 {name=l32 lab=VSS}
T {CCN: on IFN, as CCP} 2080 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l33 lab=IFN}
C {lab_pin.sym} 2000 2030 0 1 {name=l34 lab=VSS}
