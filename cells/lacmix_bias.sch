v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lacmix_bias: constant-gm (beta-multiplier) core MP1/MP2/MN1/MN2/RS with start-up MST/MDET/MPU; PD buffer MI1/MI2 giving PDB and PDX;
power-down switches MSW*; mirrors: IGM sourced (MPGM), IVG and IOTA sunk (MNVG, MNOTA);
VREF = VDD - V_m - Vsg of MRF, a replica of the IF amplifier's input device: the IF common mode follows what the next stage can take.
V_m = VX * RM2 / RM1, a resistor ratio times VX = |Vgs| of MQ less Vgs of MF, so V_m holds 0.26-0.29 V over the corners.} -400 -500 0 0 0.3 0.3 {}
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

T {MPQ: 20 um / 1 um, 4 fingers of 5 um: I0 / 2 = 10 uA into the PMOS diode MQ} 2160 -60 0 0 0.2 0.2 {}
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

T {MNVG: 2 um / 1 um: I0 / 4 = 5 uA sunk from the VG net; the replica at the switches' current density with the IF common mode at 0.15 V (the 0.9 V corners; at 1.1 V the OTA sinks the rest), so the OTA's correction, and the imbalance of its pair, stay small (10 uA left the pair 0.03 V apart at ff_hot)} 1460 340 0 0 0.2 0.2 {}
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

T {MNREF: 1 um / 1 um, a quarter of MN1's 4 um finger: I0 / 8 = 2.5 uA sunk from VREF through the replica MRF; weak inversion, so it stays saturated at Vds = VREF = 0.15 V (ss_cold)} 2860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNREF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 2780 400 0 0 {name=l82 lab=VNB}
C {lab_pin.sym} 2820 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l84 lab=VSS}

T {RS: 1 um x 570 um rsil, 4.0 kohm: sets I0 = 20 uA with MN1/MN2 at tt (IGM = 160 uA); 570 squares, the least that gives 20 uA at this MN1 density} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RS w=1e-6 l=570e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=NS}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=VSS}

T {MQ: 60 um / 2 um, 4 fingers, PMOS diode, source and body on VQ, gate and drain on VSS: VQ = |Vgs_p| at 10 uA, weak inversion (0.33 uA per square), so VX = VQ - Vgs(MF) stays at 0.088-0.097 V over the corners, rising 9 mV from -20 to 85 C, which tilts V_m toward the hot corners where the replica reads low (21 um read 0.15-0.19 V, rising 40 mV from ss to ff); L = 2 um for area against threshold mismatch} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MQ l=2u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 720 770 0 1 {name=l87 lab=VQ}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=VQ}

T {MF: 28 um / 1.5 um, 2 fingers, NMOS follower: VX = VQ - Vgs_n across RM1, so it carries VX / RM1, about 47 uA, from the margin resistor RM2 through MSF; wide, so its Vgs moves with process as MQ's does} 1460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MF l=1.5u w=28u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=SF}
C {lab_pin.sym} 1380 800 0 0 {name=l90 lab=VQ}
C {lab_pin.sym} 1420 830 0 1 {name=l91 lab=VX}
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

T {MSWR: 0.5 um / 0.3 um: power-down switch holding VREF at VDD (PDB low), so the replica MRF has no Vsg and carries nothing} 2160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MSWR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 2080 1600 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} 2120 1570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2120 1600 0 1 {name=l100 lab=VDD}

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

T {MRF: 3.2 um / 0.5 um, 2 fingers, PMOS diode from S to VREF, body on VDD: the IF amplifier's input device (L = 0.5 um, body on its supply, source V_m under it) at a quarter of its current density, 2.5 uA; at the fixture's own density the bias current's spread (0.71x at ss_cold to 1.37x at ff) moved the tail headroom over 100 mV across the corners, at a quarter 65 mV} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MRF l=0.5u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l204 lab=VREF}
C {lab_pin.sym} 2080 800 0 0 {name=l205 lab=VREF}
C {lab_pin.sym} 2120 770 0 1 {name=l206 lab=S}
C {lab_pin.sym} 2120 800 0 1 {name=l207 lab=VDD}

T {RM1: 0.5 um x 135 um rsil, 1.9 kohm: sets the follower's current, VX / RM1} 2860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 800 0 0 {name=RM1 w=0.5e-6 l=135e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l208 lab=VX}
C {lab_pin.sym} 2800 830 0 0 {name=l209 lab=VSS}

T {RM2: 0.5 um x 366.5 um rsil, 5.1 kohm: the margin V_m = VX * RM2 / RM1 (plus MRF's 2.5 uA), about 0.27 V; it sets the IF amplifier's tail headroom inside its 0.1-0.2 V window: 1 um moves it 0.7 mV. Drawn as eleven bars against RM1's four, whose extra contact heads raise V_m 3.6 mV at tt, so it is 4.5 um under the single bar that sat the headroom at 0.101 V (ss_hot, -14 dBm) and 0.198 V (ff_hot)} 3560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 800 0 0 {name=RM2 w=0.5e-6 l=366.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 770 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 3500 830 0 0 {name=l211 lab=S}

T {Wake-up assist: from power-down the common-mode loop must pull VG from VDD to its operating point, about 0.34 V lower with the LO running, across CC1 + CC2 (12 pF) with the OTA's sink alone (about 28 uA at ss_cold, 0.24 us of the 0.46 us wake-up). For a fixed time after the core starts MNB adds its sink. The time and the sink both scale with I0, so the charge it takes from VG, and the step in VG (about 0.2 V), hold over the corners: no feedback from VG, so no limit cycle. A detector on VG was tried first and cycled around the operating point with the LO running.} 60 2340 0 0 0.2 0.2 {}

T {MPT: 2.5 um / 1 um, a sixteenth of MP2: I0 / 16 = 1.25 uA charging the timer node NT} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPT l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l212 lab=NT}
C {lab_pin.sym} -20 2600 0 0 {name=l213 lab=VPB}
C {lab_pin.sym} 20 2570 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l215 lab=VDD}

T {CT: 11 um x 11 um = 0.18 pF timer capacitor: NT reaches the inverter's threshold about 70 ns after the core starts, so MNB takes VG about 0.25 V down (0.12 pF left 0.33 us of wake-up at ss_cold; 0.18 pF overshoots 15 mV at ff_hot)} 760 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2600 0 0 {name=CT model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2570 0 0 {name=l216 lab=NT}
C {lab_pin.sym} 700 2630 0 0 {name=l217 lab=VSS}

T {MTR: 0.5 um / 0.3 um: holds NT at VSS in power-down (PDX high), which arms the timer for the next release} 1460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MTR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l218 lab=NT}
C {lab_pin.sym} 1380 2600 0 0 {name=l219 lab=PDX}
C {lab_pin.sym} 1420 2630 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1420 2600 0 1 {name=l221 lab=VSS}

T {MIBP: 0.5 um / 0.5 um: inverter on NT, pull-up of the assist enable NE, its source on PDB, so NE cannot rise in power-down} 2160 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MIBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 1 {name=l224 lab=NE}
C {lab_pin.sym} 2080 2600 0 0 {name=l225 lab=NT}
C {lab_pin.sym} 2120 2570 0 1 {name=l226 lab=PDB}
C {lab_pin.sym} 2120 2600 0 1 {name=l227 lab=VDD}

T {MIBN: 0.5 um / 0.5 um: inverter on NT, pull-down of NE; NT sits at a rail in operation and in power-down, so the inverter draws no current there} 2860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=MIBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l228 lab=NE}
C {lab_pin.sym} 2780 2600 0 0 {name=l229 lab=NT}
C {lab_pin.sym} 2820 2630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2820 2600 0 1 {name=l231 lab=VSS}

T {MBS: 4 um / 0.13 um: assist switch from the VG net (IVG pin), on while NE is high} 3560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2600 0 0 {name=MBS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2570 0 1 {name=l232 lab=IVG}
C {lab_pin.sym} 3480 2600 0 0 {name=l233 lab=NE}
C {lab_pin.sym} 3520 2630 0 1 {name=l234 lab=NBS}
C {lab_pin.sym} 3520 2600 0 1 {name=l235 lab=VSS}

T {MNB: 20 um / 1 um, 4 fingers of 5 um: 2.5 x I0 = 50 uA sunk from VG while the assist is on, about twice the OTA's sink; off with the core in power-down, where MBS is off and stacks with it against leakage from VG (0.25 uA at ff_hot with MBS left on)} 4260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2600 0 0 {name=MNB l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2570 0 1 {name=l236 lab=NBS}
C {lab_pin.sym} 4180 2600 0 0 {name=l237 lab=VNB}
C {lab_pin.sym} 4220 2630 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 4220 2600 0 1 {name=l239 lab=VSS}

T {MNEP: 0.5 um / 0.3 um: holds NE at VSS in power-down (PDX high), so MBS is off} 60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNEP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l240 lab=NE}
C {lab_pin.sym} -20 3000 0 0 {name=l241 lab=PDX}
C {lab_pin.sym} 20 3030 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l243 lab=VSS}

T {MSF: 24 um / 0.13 um, 2 fingers: power-down switch in MF's drain (PDX low when active): off, it stacks with MF, which leaked 0.58 uA from VDD through RM2 at ff_hot alone; on, its drop leaves MF saturated at ss_cold, where its gate has only VDD less V_m (4 um moved VX 16 mV there)} 760 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3000 0 0 {name=MSF l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3030 0 1 {name=l244 lab=SF}
C {lab_pin.sym} 680 3000 0 0 {name=l245 lab=PDX}
C {lab_pin.sym} 720 2970 0 1 {name=l246 lab=S}
C {lab_pin.sym} 720 3000 0 1 {name=l247 lab=VDD}
