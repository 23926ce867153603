v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lacmix_bias: constant-gm (beta-multiplier) core MP1/MP2/MN1/MN2/RS with start-up MST/MDET/MPU; PD buffer MI1/MI2 giving PDB and PDX;
power-down switches MSW*; mirrors: IGM sourced (MPGM), IVG and IOTA sunk (MNVG, MNOTA);
VREF = |Vgs| of the PMOS diode MQ less Vgs of the NMOS follower MF, both fed from the core: the two thresholds fall alike with temperature and move alike with process.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=IGM}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=IOTA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=IVG}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 -200 0 0 {name=p6 lab=PDX}
C {opin.sym} -400 -180 0 0 {name=p7 lab=PDB}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VSS}

T {MP2: 40 um / 1 um, 8 fingers of 5 um: core PMOS diode at I0 = 20 uA, 0.5 uA per square, weak inversion so Vsg stays near |Vtp| and leaves MN2 its Vds at 0.9 V, ss_cold; L = 1 um for mirror matching} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

T {MP1: 40 um / 1 um, 8 fingers: equal to MP2, the core's 1:1 mirror, so both branches carry I0} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=VNB}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=VPB}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}

T {MPGM: 320 um / 1 um, 64 fingers of MP2's 5 um: 8 x I0 = 160 uA sourced out of IGM into the four-finger Gm replica diode (0.45-0.55 V), Vsd >= 0.35 V at 0.9 V} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPGM l=1u w=320u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=IGM}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=VPB}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VDD}

T {MPQ: 20 um / 1 um, 4 fingers of 5 um: I0 / 2 = 10 uA into the VREF diode MQ; 10 uA rather than 5 lets MQ and MF be twice the area, for half the mismatch variance in VREF} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPQ l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=VQ}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=VPB}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VDD}

T {MN2: 32 um / 1 um, 8 fingers of MN1's 4 um: K = 4, the beta-multiplier ratio} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=ND2}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=VNB}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=NS}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}

T {MN1: 8 um / 1 um, 2 fingers of 4 um: core NMOS diode at 2.5 uA per square, moderate inversion, so RS stays in the low kilo-ohms and VNB sits at 0.31-0.39 V over the corners; its gate VNB feeds the NMOS mirrors} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l21 lab=VNB}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=VNB}
C {lab_pin.sym} 720 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l24 lab=VSS}

T {MNVG: 2 um / 1 um: I0 / 4 = 5 uA sunk from the VG net; the replica at the switches' current density with the IF common mode at 0.15 V, so the OTA's correction, and the imbalance of its pair, stay small (10 uA left the pair 0.03 V apart at ff_hot)} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNVG l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l25 lab=NVG}
C {lab_pin.sym} 1380 400 0 0 {name=l26 lab=VNB}
C {lab_pin.sym} 1420 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l28 lab=VSS}

T {MNOTA: 1.55 um / 1 um: I0 / 5.2 = 3.9 uA sunk from the OTA's PMOS diode; sets the OTA's gm, and so the common-mode loop's crossing: 3.2 MHz at ss_hot to 9.9 MHz at ff_cold (10 uA gave 7.8-20.6 MHz and 55 deg at ff_hot)} 2160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNOTA l=1u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l29 lab=NOTA}
C {lab_pin.sym} 2080 400 0 0 {name=l30 lab=VNB}
C {lab_pin.sym} 2120 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l32 lab=VSS}

T {MNREF: 4 um / 1 um, one finger of MN1's 4 um: I0 / 2 = 10 uA sunk from VREF through the follower MF; weak inversion, so it stays saturated at Vds = VREF = 0.15 V} 2860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 2780 400 0 0 {name=l82 lab=VNB}
C {lab_pin.sym} 2820 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l84 lab=VSS}

T {RS: 1 um x 570 um rsil, 4.0 kohm: sets I0 = 20 uA with MN1/MN2 at tt (IGM = 160 uA); 570 squares, the least that gives 20 uA at this MN1 density} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RS w=1e-6 l=570e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=NS}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=VSS}

T {MQ: 21 um / 2 um, 4 fingers, PMOS diode, source and body on VQ, gate and drain on VSS: VQ = |Vgs_p| at 10 uA (1 uA per square); with MF this width puts VREF at 0.150-0.161 V over the five corners; L = 2 um for area against threshold mismatch} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MQ l=2u w=21u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 720 770 0 1 {name=l87 lab=VQ}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=VQ}

T {MF: 7 um / 1.5 um, 2 fingers, NMOS follower at 10 uA (2.1 uA per square): VREF = VQ - Vgs_n, 0.15 V at ss_cold to 0.16 V at 85 C; the IF common mode follows it, low enough for the IF amplifier's tail at 0.9 V, high enough for the OTA pair's source-drain voltage (4 um gave 0.117 V)} 1460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MF l=1.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l90 lab=VQ}
C {lab_pin.sym} 1420 830 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 1420 800 0 1 {name=l92 lab=VSS}

T {MST: 0.5 um / 0.5 um: start-up injector from VPB into VNB while X is high; its current is limited by the two core diodes it feeds, and Vgs = X - VNB < 0 once the core runs} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MST l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l37 lab=VPB}
C {lab_pin.sym} -20 1200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=VNB}
C {lab_pin.sym} 20 1200 0 1 {name=l40 lab=VSS}

T {MDET: 1 um / 1 um: detector on VNB; with the core running it sinks a few uA, far above MPU's, and holds X at VSS} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MDET l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l41 lab=X}
C {lab_pin.sym} 680 1200 0 0 {name=l42 lab=VNB}
C {lab_pin.sym} 720 1230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l44 lab=VSS}

T {MPU: 0.15 um / 10 um: weak pull-up of X, gate on VNB: full Vsg with the core off, Vsg less VNB once it runs, so it leaves under 0.25 uA flowing into MDET (0.22 uA at ff_cold, 8 nA at ss_cold)} 1460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPU l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l46 lab=VNB}
C {lab_pin.sym} 1420 1170 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 1420 1200 0 1 {name=l48 lab=VDD}

T {MPUS: 0.5 um / 0.3 um: power-down switch in series with MPU, off while PDX is high} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPUS l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 2080 1200 0 0 {name=l50 lab=PDX}
C {lab_pin.sym} 2120 1170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2120 1200 0 1 {name=l52 lab=VDD}

T {MXPD: 0.5 um / 0.3 um: holds X at VSS in power-down so MST cannot fight the switches} 2860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MXPD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l53 lab=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l54 lab=PDX}
C {lab_pin.sym} 2820 1230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l56 lab=VSS}

T {MSWP: 1 um / 0.3 um: power-down switch pulling VPB to VDD (PDB low): MP1, MP2, MPGM and MPQ off; L = 0.3 um for low leakage into VPB when active} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSWP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l57 lab=VPB}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l60 lab=VDD}

T {MSWN: 1 um / 0.3 um: power-down switch pulling VNB to VSS (PDX high): MN1, MN2, MNVG, MNOTA, MNREF and MDET off} 760 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MSWN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l61 lab=VNB}
C {lab_pin.sym} 680 1600 0 0 {name=l62 lab=PDX}
C {lab_pin.sym} 720 1630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 720 1600 0 1 {name=l64 lab=VSS}

T {MSWQ: 0.5 um / 0.3 um: power-down switch holding VQ at VSS, so MF is off} 1460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MSWQ l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l93 lab=VQ}
C {lab_pin.sym} 1380 1600 0 0 {name=l94 lab=PDX}
C {lab_pin.sym} 1420 1630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1600 0 1 {name=l96 lab=VSS}

T {MSWR: 0.5 um / 0.3 um: power-down switch taking VREF to 0} 2160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MSWR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 2080 1600 0 0 {name=l98 lab=PDX}
C {lab_pin.sym} 2120 1630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l100 lab=VSS}

T {MI1P: 1 um / 0.5 um: PD input inverter, pull-up of PDB; L = 0.5 um bounds leakage at ff_hot and the crowbar current with PD at VDD/2} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l65 lab=PDB}
C {lab_pin.sym} -20 2000 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 20 1970 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l68 lab=VDD}

T {MI1N: 0.5 um / 0.5 um: PD input inverter, pull-down of PDB; half MI1P's width for a trip point near VDD/2} 760 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l69 lab=PDB}
C {lab_pin.sym} 680 2000 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 720 2030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 2000 0 1 {name=l72 lab=VSS}

T {MI2P: 1 um / 0.5 um: second inverter, pull-up of PDX; it drives only gates (a few fF), so nanosecond edges are ample} 1460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2030 0 1 {name=l73 lab=PDX}
C {lab_pin.sym} 1380 2000 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 1420 1970 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1420 2000 0 1 {name=l76 lab=VDD}

T {MI2N: 0.5 um / 0.5 um: second inverter, pull-down of PDX} 2160 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l77 lab=PDX}
C {lab_pin.sym} 2080 2000 0 0 {name=l78 lab=PDB}
C {lab_pin.sym} 2120 2030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l80 lab=VSS}

T {MSN2: 8 um / 0.13 um, 2 fingers: power-down switch in series with MN2's drain (PDB high when active, tens of mV at 20 uA): off, it stacks with MN2 so MN2 no longer leaks with the full VDD across it (0.4 uA at ff_hot without it)} 2860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MSN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l101 lab=VPB}
C {lab_pin.sym} 2780 1600 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 2820 1630 0 1 {name=l103 lab=ND2}
C {lab_pin.sym} 2820 1600 0 1 {name=l104 lab=VSS}

T {MSVG: 4 um / 0.13 um: power-down switch in series with MNVG's drain at the IVG pin; on, it drops about 0.1 V at 10 uA at ss_cold and shields MNVG from the pin; off, the stack cuts MNVG's leakage from the VG net} 3560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1600 0 0 {name=MSVG l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 1 {name=l105 lab=IVG}
C {lab_pin.sym} 3480 1600 0 0 {name=l106 lab=PDB}
C {lab_pin.sym} 3520 1630 0 1 {name=l107 lab=NVG}
C {lab_pin.sym} 3520 1600 0 1 {name=l108 lab=VSS}

T {MSOTA: 4 um / 0.13 um: the same switch for MNOTA at the IOTA pin, as MSVG for the same current} 4260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1600 0 0 {name=MSOTA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l109 lab=IOTA}
C {lab_pin.sym} 4180 1600 0 0 {name=l110 lab=PDB}
C {lab_pin.sym} 4220 1630 0 1 {name=l111 lab=NOTA}
C {lab_pin.sym} 4220 1600 0 1 {name=l112 lab=VSS}

T {MST2: 2 um / 0.5 um: second start-up injector, from VPB straight to VSS while X is high: it pulls VPB down without lifting VNB, so the detector MDET does not cut the start-up short. The first injector alone slewed VPB (about 3 pF with MPGM at 320 um) for 0.3 us at ss_cold. Off (X at VSS) once the core runs} 3560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MST2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l200 lab=VPB}
C {lab_pin.sym} 3480 1200 0 0 {name=l201 lab=X}
C {lab_pin.sym} 3520 1230 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=l203 lab=VSS}
