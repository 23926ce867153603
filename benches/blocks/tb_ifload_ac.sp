* lacmix block bench ifload_ac: lacmix_ifload alone, differential IF pole and resistance
* ----------------------------------------------------------------------------
* tb_ifload_ac.sp   IF load's differential pole
* ----------------------------------------------------------------------------
* The load has no supply, so the corners reach it through rsil, cmim and
* temperature alone.

* switch current a pin, and a 1 A differential drive
IQP  0   IFP dc 0.25m
IQN  0   IFN dc 0.25m
IDIF IFN IFP dc 0 ac 1

* switch drains and IF amplifier input, ideal stand-ins
CDP IFP 0 0.25p
CDN IFN 0 0.25p

Xload IFP IFN CMS 0 lacmix_ifload

.control
* common mode and R_a imbalance
op
let cm = (v(ifp) + v(ifn)) / 2
let imbalance = 100 * (v(ifp) - v(ifn)) / cm
echo "cm_v = $&cm"
echo "ra_imbalance_pct = $&imbalance"

* differential impedance and its -3 dB point
ac dec 200 1k 10g
let zd = mag(v(ifp) - v(ifn))
let r_diff = zd[0]
let z_pole = r_diff / sqrt(2)
meas ac f_pole when zd = $&z_pole fall = 1
let f_pole_mhz = f_pole / 1e6
echo "r_diff_ohm = $&r_diff"
echo "f_pole_mhz = $&f_pole_mhz"
.endc
.end
