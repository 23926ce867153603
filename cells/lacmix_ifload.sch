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
T {RAP: R_a 2 um x 170 um = 597 ohm (7 ohm/sq + 2.3 ohm heads): sets the gain and, with the switch current, the common mode (0.25 mA a pin x R_a = 0.15 V at 0.9 V, 0.65 mA = 0.39 V at ff_hot); raised from 541 ohm (154 um) for the plan's 7.5 dB at ff_cold, where rsil is lowest (review R3-4); 2 um wide for matching (R_L part of the offset <= 2 mV)} 80 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RAP w=2u l=170u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {RAN: R_a on IFN, as RAP} 580 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RAN w=2u l=170u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=IFN}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=VSS}
T {RSP: sense 0.5 um x 356.5 um = 5.0 kohm: 8x R_a, so it costs 0.9 dB of load} 80 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=RSP w=0.5u l=356.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=IFP}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=CMS}
T {RSN: sense on IFN, as RSP} 580 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 400 0 0 {name=RSN w=0.5u l=356.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l7 lab=IFN}
C {lab_pin.sym} 500 430 0 1 {name=l8 lab=CMS}
T {CL: C_L 56.4 um x 56.4 um = 4.8 pF across the IF pins (9.6 pF a half-circuit, plus CCP or CCN's 1 pF and about 0.25 pF of switch drains and IF amplifier; cut from 5.3 pF when CCP and CCN came in, so R_a C and the IF pole stay where they were): IF pole near 29 MHz at tt, the middle of 18-45 MHz on a log scale, so the 0.73x-1.35x rsil spread and the cmim spread stay inside. Differential only: it keeps the IF pole out of the common-mode loop} 80 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CL model=cap_cmim w=56.4u l=56.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l11 lab=IFP}
C {lab_pin.sym} 0 830 0 1 {name=l12 lab=IFN}
T {CS: CMS filter 18 um x 18 um = 0.5 pF: with the 2.5 kohm of the sense pair a 127 MHz pole that strips the 2 f_LO common-mode ripple before the OTA, far above the CM loop crossing} 580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l13 lab=CMS}
C {lab_pin.sym} 500 830 0 1 {name=l14 lab=VSS}
T {CCP: 26 um x 26 um = 1.0 pF from IFP to VSS: filters the 2 f_LO common-mode ripple on the pin (8 mV more of the IF amplifier tail's least headroom); its common-mode pole with R_a / 2 sits near 270 MHz, 2 deg of the loop's phase margin at ff_hot} 1080 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l15 lab=IFP}
C {lab_pin.sym} 1000 830 0 1 {name=l16 lab=VSS}
T {CCN: on IFN, as CCP} 1580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l17 lab=IFN}
C {lab_pin.sym} 1500 830 0 1 {name=l18 lab=VSS}
