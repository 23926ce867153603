* lacmix block bench bias_startup: lacmix_bias alone, supply swept from 0 V with PD low
* ----------------------------------------------------------------------------
* tb_bias_startup.sp   bias start-up in DC
* ----------------------------------------------------------------------------
* The zero-current state must not be a DC solution. Note that device leakage
* alone carries the core out of it in DC even without the start-up injectors,
* so a missing start-up shows in bias_wake, not here.

VDDS   vsup 0    dc {vdd}
VPROBE vsup vddb 0
VPD    pd   0    dc 0
XB     pd   igm  iota ivg vref pdx pdb vddb 0 lacmix_bias

.include benches/blocks/bias_loads.spice
* corner's supply, read back below
VVREF vddref 0 dc {vdd}
RVREF vddref 0 1meg

.control
op
let vnom = v(vddref)
let ibias_op = i(vprobe)*1e6
let igm = i(vmgm)*1e6
let iotai = i(vmota)*1e6
let ivg = i(vmvg)*1e6
let vrefv = v(vref)
let vigm = v(igmd)
let viota = v(iota)
let vx = v(xb.x)
echo "ibias_ua = $&ibias_op"
echo "igm_ua = $&igm"
echo "iota_ua = $&iotai"
echo "ivg_ua = $&ivg"
echo "vref_v = $&vrefv"
echo "v_igm_pin_v = $&vigm"
echo "v_iota_pin_v = $&viota"
echo "v_startup_x_v = $&vx"
let vmax = vnom*1.1
set vnoms = $&vnom
dc VDDS 0 $&vmax 0.002
let ib = i(vprobe)*1e6
let n = length(ib)
let ilast = ib[n-1]
let k0 = floor(0.9*n)
let k1 = n-1
let seg = ib[k0,k1]
let imin = vecmin(seg)
echo "startup_ibias_ua = $&ilast"
echo "ibias_min_ua = $&imin"
* release from power-down, each step from the last
dc VPD $vnoms 0 -0.01
let ibr = i(vprobe)*1e6
let nr = length(ibr)
let irel = ibr[nr-1]
echo "release_ibias_ua = $&irel"
.endc
.end
