* lacmix block bench gm_ac: lacmix_gm with its input match and fold inductors, .ac over 2.40-2.48 GHz
* ----------------------------------------------------------------------------
* tb_gm_ac.sp   transconductor match and gain, 2.40-2.48 GHz
* ----------------------------------------------------------------------------
* The device probes (@n.xgm.xm1) name the schematic's devices, so run it
* with --schematic.
.include spice/lacmix.spice

* fold inductors' and IGM's supply
VSUP VDDB 0 {vdd}
* RF source, 100 ohm differential
VP   EP  0   dc 0 ac 0.5
VN   EN  0   dc 0 ac 0.5 180
RP   EP  RFP 50
RN   EN  RFN 50
XLGP RFP GP  inductor_q10 l={lg}
XLGN RFN GN  inductor_q10 l={lg}
XLSP SP  0   inductor_q10 l={ls}
XLSN SN  0   inductor_q10 l={ls}
* drain current meters
VIDP  VDDB VDAP 0
VIDN  VDDB VDAN 0
XLFAP VDAP DP   inductor_q10 l={lfa}
XLFAN VDAN DN   inductor_q10 l={lfa}
* bias, 160 uA into IGM, PDX low
IIGM VDDB IGM 160u
VPDX PDX  0   0
Xgm  GP   GN  SP SN DP DN IGM PDX 0 lacmix_gm
* quad stand-in, Cc, LFB, 150 ohm on-switches and 0.3 pF
CCP   DP   SBP  3p
CCN   DN   SBN  3p
XLFBP VDDB SBP  inductor_q10 l={lfb}
XLFBN VDDB SBN  inductor_q10 l={lfb}
RSWP  SBP  SWP  150
RSWN  SBN  SWN  150
VISP  SWP  VDDB 0
VISN  SWN  VDDB 0
CSBP  SBP  0    0.3p
CSBN  SBN  0    0.3p

.control
op
let id_m1_ma = i(vidp)*1000
let id_m2_ma = i(vidn)*1000
let vgb_v = v(igm)
let vds_m1_v = v(dp)-v(sp)
let vgs_m1_v = v(xgm.g1p)-v(sp)
let gm_m1_ms = @n.xgm.xm1.nsg13_lv_nmos[gm]*1000
let gm_over_id = gm_m1_ms/id_m1_ma
let vdsat_m1_v = @n.xgm.xm1.nsg13_lv_nmos[vdss]
echo "id_m1_ma = $&id_m1_ma"
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_over_id = $&gm_over_id"
echo "vdsat_m1_v = $&vdsat_m1_v"
echo "id_m2_ma = $&id_m2_ma"
echo "vgb_v = $&vgb_v"
echo "vgs_m1_v = $&vgs_m1_v"
echo "vds_m1_v = $&vds_m1_v"
ac lin 17 2.40G 2.48G
* input impedance and S11, 100 ohm
let vd = v(rfp)-v(rfn)
let z = vd/((v(ep)-v(rfp))/50)
let s11db = db((z-100)/(z+100))
let s11_max_db = vecmax(s11db)
let zin_re_ohm = real(z[8])
let zin_im_ohm = imag(z[8])
* effective transconductance, index 8 is 2.44 GHz
let gmeff = mag((i(visp)-i(visn))/vd)*1000
let gm_eff_ms = gmeff[8]
let gm_eff_min_ms = vecmin(gmeff)
let gm_eff_max_ms = vecmax(gmeff)
let qin = mag((v(xgm.g1p)-v(sp))/v(rfp))
let q_in = qin[8]
let qg = mag(v(xgm.g1p)/v(rfp))
let q_gate_node = qg[8]
echo "s11_max_db = $&s11_max_db"
echo "zin_re_ohm = $&zin_re_ohm"
echo "zin_im_ohm = $&zin_im_ohm"
echo "gm_eff_ms = $&gm_eff_ms"
echo "gm_eff_min_ms = $&gm_eff_min_ms"
echo "gm_eff_max_ms = $&gm_eff_max_ms"
echo "q_in = $&q_in"
echo "q_gate_node = $&q_gate_node"
.endc
.end
