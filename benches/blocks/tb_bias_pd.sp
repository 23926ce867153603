* lacmix block bench bias_pd: lacmix_bias in power-down
* ----------------------------------------------------------------------------
* tb_bias_pd.sp   bias cell power-down current
* ----------------------------------------------------------------------------
* Two 2 us runs from the power-down operating point, PD at VDD and at VDD/2,
* each averaged over its last 1 us.

VDDS   vsup 0    dc {vdd}
VPROBE vsup vddb 0
VPD    pd   0    dc {vdd}
XB     pd   igm  iota ivg vref pdx pdb vddb 0 lacmix_bias

.include benches/blocks/bias_loads.spice
* corner's supply, read back below
VVREF vddref 0 dc {vdd}
RVREF vddref 0 1meg

.control
save i(vprobe) i(vmgm) i(vmota) i(vmvg) v(vref) v(vddref)
tran 2n 2u 0 10n
meas tran ipd avg i(vprobe) from=1u to=2u
meas tran igmpd avg i(vmgm) from=1u to=2u
meas tran iotapd avg i(vmota) from=1u to=2u
meas tran ivgpd avg i(vmvg) from=1u to=2u
meas tran vrefpd avg v(vref) from=1u to=2u
let ipdua = abs(ipd)*1e6
let igmua = abs(igmpd)*1e6
let iotaua = abs(iotapd)*1e6
let ivgua = abs(ivgpd)*1e6
echo "i_pd_bias_ua = $&ipdua"
echo "igm_pd_ua = $&igmua"
echo "iota_pd_ua = $&iotaua"
echo "ivg_pd_ua = $&ivgua"
echo "vref_pd_v = $&vrefpd"
let vh = v(vddref)[0]/2
alter vpd dc = $&vh
tran 2n 2u 0 10n
meas tran ipdm avg i(vprobe) from=1u to=2u
let ipdmua = abs(ipdm)*1e6
echo "i_pd_mid_ua = $&ipdmua"
.endc
.end
