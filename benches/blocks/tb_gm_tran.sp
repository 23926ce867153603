* lacmix block bench gm_tran: lacmix_gm at -14 dBm, in power-down and waking up
* ----------------------------------------------------------------------------
* tb_gm_tran.sp   transconductor at -14 dBm and waking up
* ----------------------------------------------------------------------------
* Copy A runs at -14 dBm (89.2 mV a side) from the operating point. Copy B,
* RF quiet, stays in power-down to 1 us, then PDX falls and IGM steps on.
.include spice/lacmix.spice
.include benches/fixtures.spice

* copy A, active at -14 dBm
VSUPA  VDDA 0    {vdd}
XRFA   RFPA RFNA 0 lacmix_rfsrc arf=89.2m frf=2.454e9
XLGPA  RFPA GPA  inductor_q10 l={lg}
XLGNA  RFNA GNA  inductor_q10 l={lg}
XLSPA  SPA  0    inductor_q10 l={ls}
XLSNA  SNA  0    inductor_q10 l={ls}
VIDPA  VDDA DAPA 0
VIDNA  VDDA DANA 0
XLFAPA DAPA DPA  inductor_q10 l={lfa}
XLFANA DANA DNA  inductor_q10 l={lfa}
IIGMA  VDDA IGMA 160u
VPDXA  PDXA 0    0
XA     GPA  GNA  SPA SNA DPA DNA IGMA PDXA 0 lacmix_gm
CCPA   DPA  SBPA 3p
CCNA   DNA  SBNA 3p
XLFBPA VDDA SBPA inductor_q10 l={lfb}
XLFBNA VDDA SBNA inductor_q10 l={lfb}
RSWPA  SBPA SWPA 150
RSWNA  SBNA SWNA 150
VISPA  SWPA VDDA 0
VISNA  SWNA VDDA 0
CSBPA  SBPA 0    0.3p
CSBNA  SBNA 0    0.3p

* copy B, power-down then wake-up
VSUPB  VDDB  0    {vdd}
XRFB   RFPB  RFNB 0 lacmix_rfsrc arf=0
XLGPB  RFPB  GPB  inductor_q10 l={lg}
XLGNB  RFNB  GNB  inductor_q10 l={lg}
XLSPB  SPB   0    inductor_q10 l={ls}
XLSNB  SNB   0    inductor_q10 l={ls}
VIDPB  VDDB  DAPB 0
VIDNB  VDDB  DANB 0
XLFAPB DAPB  DPB  inductor_q10 l={lfa}
XLFANB DANB  DNB  inductor_q10 l={lfa}
VSUPIB VDDIB 0    {vdd}
IIGMB  VDDIB IGMB pulse(0 160u 1u 1n 1n 10u 20u)
VPDXB  PDXB  0    pulse({vdd} 0 1u 1n 1n 10u 20u)
XB     GPB   GNB  SPB SNB DPB DNB IGMB PDXB 0 lacmix_gm
CCPB   DPB   SBPB 3p
CCNB   DNB   SBNB 3p
XLFBPB VDDB  SBPB inductor_q10 l={lfb}
XLFBNB VDDB  SBNB inductor_q10 l={lfb}
RSWPB  SBPB  SWPB 150
RSWNB  SBNB  SWNB 150
VISPB  SWPB  VDDB 0
VISNB  SWNB  VDDB 0
CSBPB  SBPB  0    0.3p
CSBNB  SBNB  0    0.3p

.control
save v(xa.g1p) v(spa) v(igma) v(xb.g1p) v(igmb) i(vidpa) i(vidpb) i(vidnb) i(vispa) i(visna) v(rfpa) v(rfna)
op
let id_m1_ma = i(vidpa)*1000
let vgb_v = v(igma)
echo "id_m1_ma = $&id_m1_ma"
echo "vgb_v = $&vgb_v"
* copy A, 50 ns
tran 10p 50n
let vgsa = v(xa.g1p)-v(spa)
meas tran vgs_hi max vgsa from=30n to=50n
meas tran vgs_lo min vgsa from=30n to=50n
meas tran isp_hi max i(vispa) from=30n to=50n
meas tran isp_lo min i(vispa) from=30n to=50n
meas tran isn_hi max i(visna) from=30n to=50n
meas tran isn_lo min i(visna) from=30n to=50n
meas tran vg_hi max v(xa.g1p) from=30n to=50n
meas tran vg_lo min v(xa.g1p) from=30n to=50n
meas tran vpin_hi max v(rfpa) from=30n to=50n
meas tran vpin_lo min v(rfpa) from=30n to=50n
let gate_swing_mv = (vgs_hi-vgs_lo)/2*1000
let i_sb_peak_ma = max((isp_hi-isp_lo)/2, (isn_hi-isn_lo)/2)*1000
let i_sb_share = i_sb_peak_ma/0.7
let gate_node_swing_mv = (vg_hi-vg_lo)/2*1000
let pin_swing_mv = (vpin_hi-vpin_lo)/2*1000
echo "gate_swing_mv = $&gate_swing_mv"
echo "gate_node_swing_mv = $&gate_node_swing_mv"
echo "pin_swing_mv = $&pin_swing_mv"
echo "i_sb_peak_ma = $&i_sb_peak_ma"
echo "i_sb_share = $&i_sb_share"
* copy B, released at 1 us
alter @v.xrfa.vp[sin] = [ 0 0 2.454e9 0 0 0 ]
alter @v.xrfa.vn[sin] = [ 0 0 2.454e9 0 0 180 ]
tran 1n 1.3u
let ipdb = i(vidpb)+i(vidnb)
meas tran ipd_avg avg ipdb from=0.5u to=1u
let i_pd_gm_ua = abs(ipd_avg)*1e6
echo "i_pd_gm_ua = $&i_pd_gm_ua"
meas tran id_fin avg i(vidpb) from=1.25u to=1.3u
* last time outside 2 % of final, without .meas, which fails on a crossing
* that never happens
let idb = i(vidpb)
let outside = abs(idb - id_fin) gt 0.02*abs(id_fin)
let t_out = outside*time
let t_feed_us = (vecmax(t_out) - 1u)*1e6
echo "t_feed_us = $&t_feed_us"
.endc
.end
