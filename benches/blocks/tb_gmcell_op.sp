* lacmix block bench gmcell_op: lacmix_gm alone at its DC operating point
* ----------------------------------------------------------------------------
* tb_gmcell_op.sp   transconductor operating point
* ----------------------------------------------------------------------------
* The sources see Ls's DC resistance (7.4 ohm) and the gates 1 Mohm to VSS.
.include spice/lacmix.spice
VSUP VDD 0   {vdd}
VIDP VDD DP  0
VIDN VDD DN  0
IIGM VDD IGM 160u
VPDX PDX 0   0
RLSP SP  0   {2*3.141592653589793*2.45e9*ls/10}
RLSN SN  0   {2*3.141592653589793*2.45e9*ls/10}
RGP  GP  0   1meg
RGN  GN  0   1meg
Xgm  GP  GN  SP SN DP DN IGM PDX 0 lacmix_gm

.control
op
let i_d_ma = i(vidp)*1000
let i_dn_ma = i(vidn)*1000
let ratio_pn = i(vidp)/i(vidn)
let vgb_v = v(igm)
echo "i_d_ma = $&i_d_ma"
echo "i_dn_ma = $&i_dn_ma"
echo "ratio_pn = $&ratio_pn"
echo "vgb_v = $&vgb_v"
.endc
.end
