* lacmix block bench bias_ramp: lacmix_bias alone, supply ramped from 0 V with PD low
* ----------------------------------------------------------------------------
* tb_bias_ramp.sp   bias start-up on a supply ramp
* ----------------------------------------------------------------------------
* The supply rises from 0 V in 10 ns, then in 1 us, every node starting at
* zero (uic). ibias_ramp_min_ua is the least bias current over the last
* 0.5 us of either run.
.param tramp=10n
VDDS   vsup 0    pwl(0 0 {tramp} {vdd})
VPROBE vsup vddb 0
VPD    pd   0    dc 0
XB     pd   igm  iota ivg vref pdx pdb vddb 0 lacmix_bias
.include benches/blocks/bias_loads.spice

.control
save i(vprobe)
tran 1n 1.51u 0 2n uic
meas tran ifast min i(vprobe) from=1.01u to=1.51u
let ifastua = abs(ifast)*1e6
echo "ibias_ramp10n_ua = $&ifastua"
set fastua = $&ifastua
alterparam tramp=1u
reset
save i(vprobe)
tran 1n 2.5u 0 2n uic
meas tran islow min i(vprobe) from=2.0u to=2.5u
let islowua = abs(islow)*1e6
echo "ibias_ramp1u_ua = $&islowua"
let f = $fastua
let imin = (f lt islowua)*f + (f ge islowua)*islowua
echo "ibias_ramp_min_ua = $&imin"
.endc
.end
