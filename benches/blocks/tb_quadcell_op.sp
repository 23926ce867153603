* lacmix block bench quadcell_op: lacmix_quad alone at its static operating point (LO static in balance)
* The replica halves MR1/MR2 are fed as in the mixer: an ideal 10 uA sink (IVG) from VG, their gates
* DC-fed from VG through RGP/RGN, so they set VG as a diode; the switches mirror it 1:32.
* Ideal stand-ins (bench only): SBP/SBN at VDD through 0 V probes (the fold inductors LFB at DC),
* DP/DN at VDD (LFA at DC), IFP/IFN held at 0.35 V (the IF load's common mode), LOP/LON at 0 V,
* PDB at VDD (active: MPS off).
* Prints i_switch_ua (the mean current of the four switches; SB to IF) and, for information, vg_v and vsg_v.

VDD vdd 0 {vdd}
VSBP vdd sbp 0
VSBN vdd sbn 0
VIFP ifp 0 0.35
VIFN ifn 0 0.35
IVG vg 0 10u
Xquad vdd vdd sbp sbn 0 0 vg ifp ifn vdd vdd 0 lacmix_quad

.control
op
let isw = (i(vsbp) + i(vsbn))/4*1e6
let vsg = v(vdd) - v(vg)
echo "i_switch_ua = $&isw"
echo "vg_v = $&v(vg)"
echo "vsg_v = $&vsg"
.endc
.end
