* lacmix block bench ota_gm: lacmix_ota alone, output held at VG = 0.55 V, inputs at VREF = 0.1167 V
* ----------------------------------------------------------------------------
* tb_ota_gm.sp   OTA transconductance and power-down pull-up
* ----------------------------------------------------------------------------
* gm_ota_us is positive when CMS rising drives current into VG.
VDD   VDD  0    {vdd}
IIOTA IOTA 0    10u
VREF  VREF 0    0.1167
VCMS  CMS  0    dc 0.1167 ac 1
VVG   VG   0    0.55
VPDB  PDB  0    {vdd}
Xota  CMS  VREF VG IOTA PDB VDD 0 lacmix_ota

.control
op
let i_vdd_ua = -i(vdd)*1e6
let i_vg_ua = i(vvg)*1e6
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vg_ua = $&i_vg_ua"
ac lin 1 1k 1k
let gm_ota_us = real(i(vvg))*1e6
echo "gm_ota_us = $&gm_ota_us"
alter vpdb dc = 0
op
let i_pd_vg_ua = i(vvg)*1e6
echo "i_pd_vg_ua = $&i_pd_vg_ua"
.endc
.end
