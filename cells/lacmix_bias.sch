v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
lacmix_bias.sch   constant-gm bias, references and power-down logic
----------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {VREF = VDD - V_m - Vsg(MRF), V_m = VX x RM2 / RM1 = 0.26-0.29 V over the corners
MRF replicates the IF amplifier's input device, so the IF common mode
follows what the next stage can take.} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=IGM}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=IOTA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=IVG}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 -200 0 0 {name=p6 lab=PDX}
C {opin.sym} -400 -180 0 0 {name=p7 lab=PDB}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VSS}

T {MP2  core PMOS diode at I0 = 20 uA in weak inversion, so its Vsg leaves MN2 its Vds at 0.9 V ss_cold
L = 1 um for mirror matching} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

T {MP1  equal to MP2, the core's 1:1 mirror, I0 in each branch} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=VNB}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=VPB}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}

T {MPGM  64 of MP2's fingers, 8 x I0 = 160 uA out of IGM into the Gm replica diode
IGM 0.45-0.55 V, Vsd at least 0.35 V at 0.9 V} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPGM l=1u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=IGM}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=VPB}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VDD}

T {MPQ  4 of MP2's fingers, I0 / 2 = 10 uA into MQ} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPQ l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=VQ}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=VPB}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VDD}

T {MN2  8 of MN1's fingers, K = 4, the beta-multiplier ratio, I0 = 20 uA} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=ND2}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=VNB}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=NS}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}

T {MN1  core NMOS diode in moderate inversion, so RS stays in the low kilo-ohms
its gate VNB (0.31-0.39 V) feeds the NMOS mirrors} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l21 lab=VNB}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=VNB}
C {lab_pin.sym} 720 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l24 lab=VSS}

T {MNVG  I0 / 4 = 5 uA from VG, the replica's current at the switches' density
so the OTA's correction and its pair imbalance stay small} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNVG l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l25 lab=NVG}
C {lab_pin.sym} 1380 400 0 0 {name=l26 lab=VNB}
C {lab_pin.sym} 1420 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l28 lab=VSS}

T {MNOTA  I0 / 5.2 = 3.9 uA for the OTA, which sets the CM loop crossing
3.2 MHz (ss_hot) to 9.9 MHz (ff_cold)} 2160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNOTA l=1u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l29 lab=NOTA}
C {lab_pin.sym} 2080 400 0 0 {name=l30 lab=VNB}
C {lab_pin.sym} 2120 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l32 lab=VSS}

T {MNREF  a quarter of MN1's finger, I0 / 8 = 2.5 uA through MRF
weak inversion keeps it saturated at Vds = VREF = 0.15 V} 2860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 2780 400 0 0 {name=l82 lab=VNB}
C {lab_pin.sym} 2820 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l84 lab=VSS}

T {RS  4.0 kohm (570 squares) sets I0 = 20 uA with MN1 and MN2 at tt} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RS w=1e-6 l=570e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=NS}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=VSS}

T {MQ  PMOS diode in weak inversion, so VX = VQ - Vgs(MF) holds 88-97 mV over the corners
L = 2 um for area against threshold mismatch} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MQ l=2u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 720 770 0 1 {name=l87 lab=VQ}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=VQ}

T {MF  NMOS follower carrying VX / RM1 (about 47 uA), wide so its Vgs tracks MQ's over process} 1460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MF l=1.5u w=28u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=SF}
C {lab_pin.sym} 1380 800 0 0 {name=l90 lab=VQ}
C {lab_pin.sym} 1420 830 0 1 {name=l91 lab=VX}
C {lab_pin.sym} 1420 800 0 1 {name=l92 lab=VSS}

T {MST  start-up injector from VPB into VNB while X is high, off once the core runs} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MST l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l37 lab=VPB}
C {lab_pin.sym} -20 1200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=VNB}
C {lab_pin.sym} 20 1200 0 1 {name=l40 lab=VSS}

T {MDET  detector on VNB, holds X at VSS once the core runs} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MDET l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l41 lab=X}
C {lab_pin.sym} 680 1200 0 0 {name=l42 lab=VNB}
C {lab_pin.sym} 720 1230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l44 lab=VSS}

T {MPU  weak pull-up of X, long so under 0.25 uA flows into MDET once the core runs} 1460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPU l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l46 lab=VNB}
C {lab_pin.sym} 1420 1170 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 1420 1200 0 1 {name=l48 lab=VDD}

T {MPUS  power-down switch in series with MPU} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPUS l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 2080 1200 0 0 {name=l50 lab=PDX}
C {lab_pin.sym} 2120 1170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2120 1200 0 1 {name=l52 lab=VDD}

T {MXPD  holds X at VSS in power-down, so MST cannot fight the switches} 2860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MXPD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l53 lab=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l54 lab=PDX}
C {lab_pin.sym} 2820 1230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l56 lab=VSS}

T {MSWP  pulls VPB to VDD in power-down, L = 0.3 um for low leakage into VPB} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSWP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l57 lab=VPB}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l60 lab=VDD}

T {MSWN  pulls VNB to VSS in power-down, every NMOS mirror off} 760 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MSWN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l61 lab=VNB}
C {lab_pin.sym} 680 1600 0 0 {name=l62 lab=PDX}
C {lab_pin.sym} 720 1630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 720 1600 0 1 {name=l64 lab=VSS}

T {MSWQ  holds VQ at VSS in power-down, so MF is off} 1460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MSWQ l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l93 lab=VQ}
C {lab_pin.sym} 1380 1600 0 0 {name=l94 lab=PDX}
C {lab_pin.sym} 1420 1630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1600 0 1 {name=l96 lab=VSS}

T {MSWR  holds VREF at VDD in power-down, so MRF carries nothing} 2160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MSWR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 2080 1600 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} 2120 1570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2120 1600 0 1 {name=l100 lab=VDD}

T {MI1P  PD inverter pull-up, L = 0.5 um bounds leakage and the crowbar current at PD = VDD/2} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l65 lab=PDB}
C {lab_pin.sym} -20 2000 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 20 1970 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l68 lab=VDD}

T {MI1N  PD inverter pull-down, half MI1P's width for a trip point near VDD/2} 760 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l69 lab=PDB}
C {lab_pin.sym} 680 2000 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 720 2030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 2000 0 1 {name=l72 lab=VSS}

T {MI2P  second inverter pull-up, drives only gates} 1460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2030 0 1 {name=l73 lab=PDX}
C {lab_pin.sym} 1380 2000 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 1420 1970 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1420 2000 0 1 {name=l76 lab=VDD}

T {MI2N  second inverter pull-down} 2160 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l77 lab=PDX}
C {lab_pin.sym} 2080 2000 0 0 {name=l78 lab=PDB}
C {lab_pin.sym} 2120 2030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l80 lab=VSS}

T {MSN2  switch in MN2's drain, tens of mV when on
off, it stacks with MN2 against leakage (0.4 uA at ff_hot without it)} 2860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MSN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l101 lab=VPB}
C {lab_pin.sym} 2780 1600 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 2820 1630 0 1 {name=l103 lab=ND2}
C {lab_pin.sym} 2820 1600 0 1 {name=l104 lab=VSS}

T {MSVG  switch in MNVG's drain at the IVG pin, about 0.1 V drop at ss_cold
off, the stack cuts MNVG's leakage from VG} 3560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1600 0 0 {name=MSVG l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 1 {name=l105 lab=IVG}
C {lab_pin.sym} 3480 1600 0 0 {name=l106 lab=PDB}
C {lab_pin.sym} 3520 1630 0 1 {name=l107 lab=NVG}
C {lab_pin.sym} 3520 1600 0 1 {name=l108 lab=VSS}

T {MSOTA  the same switch for MNOTA at the IOTA pin} 4260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1600 0 0 {name=MSOTA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l109 lab=IOTA}
C {lab_pin.sym} 4180 1600 0 0 {name=l110 lab=PDB}
C {lab_pin.sym} 4220 1630 0 1 {name=l111 lab=NOTA}
C {lab_pin.sym} 4220 1600 0 1 {name=l112 lab=VSS}

T {MST2  second injector, VPB straight to VSS, so VPB falls without lifting VNB and MDET
does not cut the start-up short (MST alone took 0.3 us at ss_cold)} 3560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MST2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l200 lab=VPB}
C {lab_pin.sym} 3480 1200 0 0 {name=l201 lab=X}
C {lab_pin.sym} 3520 1230 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=l203 lab=VSS}

T {MRF  replica of the IF amplifier's input device at a quarter of its current density, 2.5 uA
at full density the bias spread moved the tail headroom over 100 mV across corners} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MRF l=0.5u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l204 lab=VREF}
C {lab_pin.sym} 2080 800 0 0 {name=l205 lab=VREF}
C {lab_pin.sym} 2120 770 0 1 {name=l206 lab=S}
C {lab_pin.sym} 2120 800 0 1 {name=l207 lab=VDD}

T {RM1  1.9 kohm, sets the follower current VX / RM1} 2860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 800 0 0 {name=RM1 w=0.5e-6 l=135e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l208 lab=VX}
C {lab_pin.sym} 2800 830 0 0 {name=l209 lab=VSS}

T {RM2  5.1 kohm sets V_m = VX x RM2 / RM1, about 0.27 V (1 um moves the headroom 0.7 mV)
4.5 um shorter than a single bar, for the extra contact heads of eleven bars against RM1's four} 3560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 800 0 0 {name=RM2 w=0.5e-6 l=366.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 770 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 3500 830 0 0 {name=l211 lab=S}

T {Wake-up assist
A timer, not a detector on VG, sets how long MNB sinks from VG after the core starts,
because a detector on VG cycled around the operating point with the LO running.} 60 2340 0 0 0.2 0.2 {}

T {MPT  a sixteenth of MP2, I0 / 16 = 1.25 uA charging the timer node NT} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPT l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l212 lab=NT}
C {lab_pin.sym} -20 2600 0 0 {name=l213 lab=VPB}
C {lab_pin.sym} 20 2570 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l215 lab=VDD}

T {CT  0.18 pF, NT trips about 70 ns after the core starts and VG steps about 0.25 V
(0.12 pF left 0.33 us of wake-up at ss_cold)} 760 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2600 0 0 {name=CT model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2570 0 0 {name=l216 lab=NT}
C {lab_pin.sym} 700 2630 0 0 {name=l217 lab=VSS}

T {MTR  holds NT at VSS in power-down, which arms the timer} 1460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MTR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l218 lab=NT}
C {lab_pin.sym} 1380 2600 0 0 {name=l219 lab=PDX}
C {lab_pin.sym} 1420 2630 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1420 2600 0 1 {name=l221 lab=VSS}

T {MIBP  inverter pull-up of NE, source on PDB so NE cannot rise in power-down} 2160 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MIBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 1 {name=l224 lab=NE}
C {lab_pin.sym} 2080 2600 0 0 {name=l225 lab=NT}
C {lab_pin.sym} 2120 2570 0 1 {name=l226 lab=PDB}
C {lab_pin.sym} 2120 2600 0 1 {name=l227 lab=VDD}

T {MIBN  inverter pull-down of NE, no static current since NT rests at a rail} 2860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=MIBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l228 lab=NE}
C {lab_pin.sym} 2780 2600 0 0 {name=l229 lab=NT}
C {lab_pin.sym} 2820 2630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2820 2600 0 1 {name=l231 lab=VSS}

T {MBS  assist switch from the VG net (IVG pin), on while NE is high} 3560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2600 0 0 {name=MBS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2570 0 1 {name=l232 lab=IVG}
C {lab_pin.sym} 3480 2600 0 0 {name=l233 lab=NE}
C {lab_pin.sym} 3520 2630 0 1 {name=l234 lab=NBS}
C {lab_pin.sym} 3520 2600 0 1 {name=l235 lab=VSS}

T {MNB  2.5 x I0 = 50 uA from VG while the assist is on, about twice the OTA's sink} 4260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2600 0 0 {name=MNB l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2570 0 1 {name=l236 lab=NBS}
C {lab_pin.sym} 4180 2600 0 0 {name=l237 lab=VNB}
C {lab_pin.sym} 4220 2630 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 4220 2600 0 1 {name=l239 lab=VSS}

T {MNEP  holds NE at VSS in power-down, so MBS is off} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNEP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l240 lab=NE}
C {lab_pin.sym} -20 3000 0 0 {name=l241 lab=PDX}
C {lab_pin.sym} 20 3030 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l243 lab=VSS}

T {MSF  switch in MF's drain, wide so MF stays saturated at ss_cold
off, it stacks with MF against leakage (0.58 uA at ff_hot without it)} 760 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3000 0 0 {name=MSF l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3030 0 1 {name=l244 lab=SF}
C {lab_pin.sym} 680 3000 0 0 {name=l245 lab=PDX}
C {lab_pin.sym} 720 2970 0 1 {name=l246 lab=S}
C {lab_pin.sym} 720 3000 0 1 {name=l247 lab=VDD}
