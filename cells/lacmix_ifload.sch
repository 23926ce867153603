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
T {RAP1: R_a 2 um x 170 um = 597 ohm (7 ohm/sq + 2.3 ohm heads; 593.6 ohm in the kit's model at tt), drawn as six 2 um x 27.25 um bars in series (RAP1 to RAP6) interdigitated with RAN's: the five added heads, 4.5 ohm each, come off the length, so the six read as the single bar at tt. It sets the gain and, with the switch current, the common mode (0.25 mA a pin x R_a = 0.15 V at 0.9 V, 0.65 mA = 0.39 V at ff_hot); raised from 541 ohm (154 um) for the plan's 7.5 dB at ff_cold, where rsil is lowest (review R3-4); 2 um wide for matching (R_L part of the offset <= 2 mV)} 80 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RAP1 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=RAP_1}
T {RAP2: bar 2 of R_a on IFP, as RAP1} 80 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=RAP2 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=RAP_1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=RAP_2}
T {RAP3: bar 3 of R_a on IFP, as RAP1} 80 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=RAP3 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=RAP_2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=RAP_3}
T {RAP4: bar 4 of R_a on IFP, as RAP1} 80 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=RAP4 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=RAP_3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=RAP_4}
T {RAP5: bar 5 of R_a on IFP, as RAP1} 80 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=RAP5 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=RAP_4}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=RAP_5}
T {RAP6: bar 6 of R_a on IFP, as RAP1} 80 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 500 0 0 {name=RAP6 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l11 lab=RAP_5}
C {lab_pin.sym} 0 530 0 1 {name=l12 lab=VSS}
T {RAN1: R_a on IFN, as RAP1} 580 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RAN1 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=IFN}
C {lab_pin.sym} 500 30 0 1 {name=l14 lab=RAN_1}
T {RAN2: bar 2 of R_a on IFN, as RAN1} 580 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RAN2 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l15 lab=RAN_1}
C {lab_pin.sym} 500 130 0 1 {name=l16 lab=RAN_2}
T {RAN3: bar 3 of R_a on IFN, as RAN1} 580 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 200 0 0 {name=RAN3 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l17 lab=RAN_2}
C {lab_pin.sym} 500 230 0 1 {name=l18 lab=RAN_3}
T {RAN4: bar 4 of R_a on IFN, as RAN1} 580 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 300 0 0 {name=RAN4 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l19 lab=RAN_3}
C {lab_pin.sym} 500 330 0 1 {name=l20 lab=RAN_4}
T {RAN5: bar 5 of R_a on IFN, as RAN1} 580 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 400 0 0 {name=RAN5 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l21 lab=RAN_4}
C {lab_pin.sym} 500 430 0 1 {name=l22 lab=RAN_5}
T {RAN6: bar 6 of R_a on IFN, as RAN1} 580 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 500 0 0 {name=RAN6 w=2u l=27.25u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l23 lab=RAN_5}
C {lab_pin.sym} 500 530 0 1 {name=l24 lab=VSS}
T {RSP1: sense 0.5 um x 356.5 um = 5.0 kohm (4.82 kohm in the kit's model at tt): 8x R_a, so it costs 0.9 dB of load. Drawn as ten 0.5 um x 34.45 um bars in series (RSP1 to RSP10) interdigitated with RSN's; the nine added heads, 18 ohm each, come off the length, so the ten read as the single bar at tt} 80 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RSP1 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 0 830 0 1 {name=l26 lab=RSP_1}
T {RSP2: bar 2 of the sense resistor on IFP, as RSP1} 80 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RSP2 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l27 lab=RSP_1}
C {lab_pin.sym} 0 930 0 1 {name=l28 lab=RSP_2}
T {RSP3: bar 3 of the sense resistor on IFP, as RSP1} 80 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RSP3 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l29 lab=RSP_2}
C {lab_pin.sym} 0 1030 0 1 {name=l30 lab=RSP_3}
T {RSP4: bar 4 of the sense resistor on IFP, as RSP1} 80 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=RSP4 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l31 lab=RSP_3}
C {lab_pin.sym} 0 1130 0 1 {name=l32 lab=RSP_4}
T {RSP5: bar 5 of the sense resistor on IFP, as RSP1} 80 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=RSP5 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l33 lab=RSP_4}
C {lab_pin.sym} 0 1230 0 1 {name=l34 lab=RSP_5}
T {RSP6: bar 6 of the sense resistor on IFP, as RSP1} 80 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=RSP6 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l35 lab=RSP_5}
C {lab_pin.sym} 0 1330 0 1 {name=l36 lab=RSP_6}
T {RSP7: bar 7 of the sense resistor on IFP, as RSP1} 80 1380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1400 0 0 {name=RSP7 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l37 lab=RSP_6}
C {lab_pin.sym} 0 1430 0 1 {name=l38 lab=RSP_7}
T {RSP8: bar 8 of the sense resistor on IFP, as RSP1} 80 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=RSP8 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l39 lab=RSP_7}
C {lab_pin.sym} 0 1530 0 1 {name=l40 lab=RSP_8}
T {RSP9: bar 9 of the sense resistor on IFP, as RSP1} 80 1580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1600 0 0 {name=RSP9 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l41 lab=RSP_8}
C {lab_pin.sym} 0 1630 0 1 {name=l42 lab=RSP_9}
T {RSP10: bar 10 of the sense resistor on IFP, as RSP1} 80 1680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1700 0 0 {name=RSP10 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 1 {name=l43 lab=RSP_9}
C {lab_pin.sym} 0 1730 0 1 {name=l44 lab=CMS}
T {RSN1: sense on IFN, as RSP1} 580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 800 0 0 {name=RSN1 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 1 {name=l45 lab=IFN}
C {lab_pin.sym} 500 830 0 1 {name=l46 lab=RSN_1}
T {RSN2: bar 2 of the sense resistor on IFN, as RSN1} 580 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=RSN2 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l47 lab=RSN_1}
C {lab_pin.sym} 500 930 0 1 {name=l48 lab=RSN_2}
T {RSN3: bar 3 of the sense resistor on IFN, as RSN1} 580 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1000 0 0 {name=RSN3 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 1 {name=l49 lab=RSN_2}
C {lab_pin.sym} 500 1030 0 1 {name=l50 lab=RSN_3}
T {RSN4: bar 4 of the sense resistor on IFN, as RSN1} 580 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1100 0 0 {name=RSN4 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1070 0 1 {name=l51 lab=RSN_3}
C {lab_pin.sym} 500 1130 0 1 {name=l52 lab=RSN_4}
T {RSN5: bar 5 of the sense resistor on IFN, as RSN1} 580 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1200 0 0 {name=RSN5 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1170 0 1 {name=l53 lab=RSN_4}
C {lab_pin.sym} 500 1230 0 1 {name=l54 lab=RSN_5}
T {RSN6: bar 6 of the sense resistor on IFN, as RSN1} 580 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1300 0 0 {name=RSN6 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1270 0 1 {name=l55 lab=RSN_5}
C {lab_pin.sym} 500 1330 0 1 {name=l56 lab=RSN_6}
T {RSN7: bar 7 of the sense resistor on IFN, as RSN1} 580 1380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1400 0 0 {name=RSN7 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1370 0 1 {name=l57 lab=RSN_6}
C {lab_pin.sym} 500 1430 0 1 {name=l58 lab=RSN_7}
T {RSN8: bar 8 of the sense resistor on IFN, as RSN1} 580 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1500 0 0 {name=RSN8 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 1 {name=l59 lab=RSN_7}
C {lab_pin.sym} 500 1530 0 1 {name=l60 lab=RSN_8}
T {RSN9: bar 9 of the sense resistor on IFN, as RSN1} 580 1580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1600 0 0 {name=RSN9 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1570 0 1 {name=l61 lab=RSN_8}
C {lab_pin.sym} 500 1630 0 1 {name=l62 lab=RSN_9}
T {RSN10: bar 10 of the sense resistor on IFN, as RSN1} 580 1680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1700 0 0 {name=RSN10 w=0.5u l=34.45u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1670 0 1 {name=l63 lab=RSN_9}
C {lab_pin.sym} 500 1730 0 1 {name=l64 lab=CMS}
T {CLA: half of C_L, 39.87 um x 39.87 um = 2.39 pF, top plate on IFP; with CLB, the other half with its top plate on IFN, each IF pin carries one top and one bottom plate, and the two hold the 4.78 pF of one 56.4 um x 56.4 um capacitor, area and edge counted. C_L = 4.8 pF across the IF pins (9.6 pF a half-circuit, plus CCP or CCN's 1 pF and about 0.25 pF of switch drains and IF amplifier; cut from 5.3 pF when CCP and CCN came in, so R_a C and the IF pole stay where they were): IF pole near 29 MHz at tt, the middle of 18-45 MHz on a log scale, so the 0.73x-1.35x rsil spread and the cmim spread stay inside. Differential only: it keeps the IF pole out of the common-mode loop} 80 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CLA model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l65 lab=IFP}
C {lab_pin.sym} 0 2030 0 1 {name=l66 lab=IFN}
T {CLB: the other half of C_L, as CLA, top plate on IFN} 580 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CLB model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l67 lab=IFN}
C {lab_pin.sym} 500 2030 0 1 {name=l68 lab=IFP}
T {CS: CMS filter 18 um x 18 um = 0.5 pF: with the 2.5 kohm of the sense pair a 127 MHz pole that strips the 2 f_LO common-mode ripple before the OTA, far above the CM loop crossing} 1080 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=CS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l69 lab=CMS}
C {lab_pin.sym} 1000 2030 0 1 {name=l70 lab=VSS}
T {CCP: 26 um x 26 um = 1.0 pF from IFP to VSS: filters the 2 f_LO common-mode ripple on the pin (8 mV more of the IF amplifier tail's least headroom); its common-mode pole with R_a / 2 sits near 270 MHz, 2 deg of the loop's phase margin at ff_hot} 1580 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l71 lab=IFP}
C {lab_pin.sym} 1500 2030 0 1 {name=l72 lab=VSS}
T {CCN: on IFN, as CCP} 2080 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l73 lab=IFN}
C {lab_pin.sym} 2000 2030 0 1 {name=l74 lab=VSS}
