* lacmix block bench quadcell_op: lacmix_quad alone at its static operating point (LO static in balance)
* ----------------------------------------------------------------------------
* tb_quadcell_op.sp   switching quad operating point
* ----------------------------------------------------------------------------
* The replica halves take an ideal 10 uA from VG and set it as a diode,
* which the switches mirror 1:32.

VDD   vdd 0   {vdd}
VSBP  vdd sbp 0
VSBN  vdd sbn 0
VIFP  ifp 0   0.35
VIFN  ifn 0   0.35
IVG   vg  0   10u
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
