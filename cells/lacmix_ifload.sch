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
T {----------------------------------------------------------------
lacmix_ifload.sch   IF load, common-mode sense and IF capacitors
----------------------------------------------------------------} -600 -730 0 0 0.2 0.2 {}
T {R_a goes to VSS with its own 5 kohm sense pair, because R_a into a shared CMS node
drops the whole common mode and leaves the loop nothing to sense.
CMS = V_CM, no DC through the sense pair.} -600 -660 0 0 0.2 0.2 {}
T {RAP1  R_a = 597 ohm (2 um x 170 um) in two 84.35 um bars
the second head comes off the length, 2 um wide for matching
IF common mode 0.15 V (0.25 mA a pin, 0.9 V) to 0.39 V (0.65 mA, ff_hot)} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RAP1 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=RAP_1}
T {RAP2  second bar of R_a on IFP} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=RAP2 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=RAP_1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=VSS}
T {RAN1  R_a on IFN, as RAP1} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RAN1 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IFN}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=RAN_1}
T {RAN2  second bar of R_a on IFN} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RAN2 w=2u l=84.35u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l7 lab=RAN_1}
C {lab_pin.sym} 500 130 0 1 {name=l8 lab=VSS}
T {RSP1  5.0 kohm sense (0.5 um x 356.5 um), 8 R_a, 0.9 dB of load
four 88.12 um bars, the fewest across the cell, heads off the length} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RSP1 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l9 lab=IFP}
C {lab_pin.sym} 0 830 0 1 {name=l10 lab=RSP_1}
T {RSP2  bar 2 of the IFP sense resistor} 80 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RSP2 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l11 lab=RSP_1}
C {lab_pin.sym} 0 930 0 1 {name=l12 lab=RSP_2}
T {RSP3  bar 3 of the IFP sense resistor} 80 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RSP3 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l13 lab=RSP_2}
C {lab_pin.sym} 0 1030 0 1 {name=l14 lab=RSP_3}
T {RSP4  bar 4 of the IFP sense resistor} 80 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=RSP4 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l15 lab=RSP_3}
C {lab_pin.sym} 0 1130 0 1 {name=l16 lab=CMS}
T {RSN1  sense on IFN, as RSP1} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 800 0 0 {name=RSN1 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 1 {name=l17 lab=IFN}
C {lab_pin.sym} 500 830 0 1 {name=l18 lab=RSN_1}
T {RSN2  bar 2 of the IFN sense resistor} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=RSN2 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l19 lab=RSN_1}
C {lab_pin.sym} 500 930 0 1 {name=l20 lab=RSN_2}
T {RSN3  bar 3 of the IFN sense resistor} 580 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1000 0 0 {name=RSN3 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 1 {name=l21 lab=RSN_2}
C {lab_pin.sym} 500 1030 0 1 {name=l22 lab=RSN_3}
T {RSN4  bar 4 of the IFN sense resistor} 580 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 1100 0 0 {name=RSN4 w=0.5u l=88.12u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1070 0 1 {name=l23 lab=RSN_3}
C {lab_pin.sym} 500 1130 0 1 {name=l24 lab=CMS}
T {CLA  half of C_L (4.8 pF across the pins), top plate on IFP
IF pole near 29 MHz, the log middle of 18-45 MHz, for the spread} 80 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CLA model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 0 2030 0 1 {name=l26 lab=IFN}
T {CLB  other half of C_L, top plate on IFN, so both pins load alike
across the pins, C_L stays out of the common-mode loop} 580 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CLB model=cap_cmim w=39.87u l=39.87u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l27 lab=IFN}
C {lab_pin.sym} 500 2030 0 1 {name=l28 lab=IFP}
T {CS  0.5 pF, with the 2.5 kohm sense pair a 127 MHz pole
that strips the 2 f_LO ripple before the OTA} 1080 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=CS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l29 lab=CMS}
C {lab_pin.sym} 1000 2030 0 1 {name=l30 lab=VSS}
T {CCP  1.0 pF on IFP filters the 2 f_LO common-mode ripple
its 270 MHz pole with R_a / 2 costs 2 deg of phase margin (ff_hot)} 1580 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l31 lab=IFP}
C {lab_pin.sym} 1500 2030 0 1 {name=l32 lab=VSS}
T {CCN  on IFN, as CCP} 2080 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l33 lab=IFN}
C {lab_pin.sym} 2000 2030 0 1 {name=l34 lab=VSS}
