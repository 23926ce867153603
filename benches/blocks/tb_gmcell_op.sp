* lacmix block bench gmcell_op: lacmix_gm alone at its DC operating point
* 160 uA pushed into IGM by an ideal source (lacmix_bias's mirror in the mixer), PDX low
* (active), drains held at VDD through 0 V sources that read each side's drain current,
* sources to VSS through the DC resistance of the macro's lumped Ls (its value from
* spice/lacmix.spice, Q = 10 at 2.45 GHz: 7.4 ohm), and GP/GN tied to VSS through 1 Mohm.
* Prints i_d_ma (M1, the P side), i_dn_ma (M2), ratio_pn (M1 over M2), vgb_v (IGM).
.include spice/lacmix.spice
VSUP VDD 0 {vdd}
VIDP VDD DP 0
VIDN VDD DN 0
IIGM VDD IGM 160u
VPDX PDX 0 0
RLSP SP 0 {2*3.141592653589793*2.45e9*ls/10}
RLSN SN 0 {2*3.141592653589793*2.45e9*ls/10}
RGP GP 0 1meg
RGN GN 0 1meg
Xgm GP GN SP SN DP DN IGM PDX 0 lacmix_gm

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
