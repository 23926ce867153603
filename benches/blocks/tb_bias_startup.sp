* lacmix block bench bias_startup: lacmix_bias alone, supply swept from 0 V with PD low
* The zero-current state of the constant-gm core must not be a DC solution: the
* sweep starts every node at zero and must leave that state by itself (review DR9);
* a second sweep releases PD slowly from power-down at the corner's supply.
* In DC, device leakage alone carries the core out of the zero state even with
* the start-up injector removed; a missing start-up shows in bench bias_wake
* (from power-down the core then stays near zero current).
* Loads as in the mixer (benches/blocks/bias_loads.spice).

VDDS vsup 0 dc {vdd}
VPROBE vsup vddb 0
VPD pd 0 dc 0
XB pd igm iota ivg vref pdx pdb vddb 0 lacmix_bias

.include benches/blocks/bias_loads.spice
* the corner's supply, read back by the control section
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
* Second path into the same question: from power-down (every core node held at
* zero current by the switches) PD is swept down to 0 at the corner's supply;
* each step starts from the last, so the core must leave the zero state by its
* start-up alone.
dc VPD $vnoms 0 -0.01
let ibr = i(vprobe)*1e6
let nr = length(ibr)
let irel = ibr[nr-1]
echo "release_ibias_ua = $&irel"
.endc
.end
