* lacmix block bench quad_tran: quad + IF load + OTA, LO running, RF currents into DP/DN
* ----------------------------------------------------------------------------
* tb_quad_tran.sp   block transimpedance, LO running
* ----------------------------------------------------------------------------
* Ideal RF currents at 2.454 GHz into DP and DN. The 0.5-1.0 us window holds
* 2 IF, 1225 LO and 1227 RF periods.
.include spice/lacmix.spice
.include benches/fixtures.spice
.param irf=0.05m aloq=0.3455

VDD   VDD  0    {vdd}
XLFAP VDD  DP   inductor_q10 l={lfa}
XLFAN VDD  DN   inductor_q10 l={lfa}
XLFBP VDD  SBP  inductor_q10 l={lfb}
XLFBN VDD  SBN  inductor_q10 l={lfb}
IRFP  DP   0    dc 0 sin(0 {irf} 2.454e9)
IRFN  DN   0    dc 0 sin(0 {-irf} 2.454e9)
Xquad DP   DN   SBP SBN LOP LON VG IFP IFN PDB VDD 0 lacmix_quad
Xload IFP  IFN  CMS 0 lacmix_ifload
Xota  CMS  VREF VG IOTA PDB VDD 0 lacmix_ota
IVG   VG   0    5u
IIOTA IOTA 0    3.9u
VREF  VREF 0    0.155
VPDB  PDB  0    {vdd}
VFIX  VFIX 0    {vdd}
Xif   IFP  IFN  VFIX 0 lacmix_ifamp
Xlo   LOP  LON  0 lacmix_losrc alo={aloq} flo=2.45e9

.control
save v(ifp) v(ifn) v(vg) i(vdd) v(sbp) v(sbn)
alterparam aloq=0
reset
op
let vcms = (v(ifp)+v(ifn))/2
let vgs = v(vg)
let idds = -i(vdd)*1e3
echo "vcm_static_v = $&vcms"
echo "vg_static_v = $&vgs"
echo "idd_static_ma = $&idds"
* small signal, 0.05 mA a side
alterparam aloq=0.3455
alterparam irf=0.05m
reset
tran 20p 1.0u 0.5u 20p
linearize v(ifp) v(ifn) v(vg) i(vdd) v(sbp) v(sbn)
let vd = v(ifp) - v(ifn)
let vc = (v(ifp) + v(ifn))/2
let tt = time - time[0]
let ca = mean(vd*cos(2*pi*4e6*tt))
let sa = mean(vd*sin(2*pi*4e6*tt))
let amp = 2*sqrt(ca^2 + sa^2)
let np = length(vc)
let nh = floor(np/2)
let drift = (mean(vc[nh,np-1]) - mean(vc[0,nh-1]))*1e3
let vcmm = mean(vc)
let vgm = mean(v(vg))
let idd = -mean(i(vdd))*1e3
let zt = amp/0.05e-3
set zts = "$&zt"
set drs = "$&drift"
echo "cm_drift_mv = $&drift"
if abs(drift) <= 1
    echo "zt_ohm = $&zt"
    echo "vcm_v = $&vcmm"
    echo "vg_v = $&vgm"
    echo "idd_ma = $&idd"
else
    echo "unsettled: drift $&drift mV, no figures"
end
* large signal, 0.45 mA a side (-14 dBm)
alterparam irf=0.45m
reset
tran 20p 1.0u 0.5u 20p
linearize v(ifp) v(ifn) v(vg) i(vdd) v(sbp) v(sbn)
let vd = v(ifp) - v(ifn)
let vc = (v(ifp) + v(ifn))/2
let tt = time - time[0]
let ca = mean(vd*cos(2*pi*4e6*tt))
let sa = mean(vd*sin(2*pi*4e6*tt))
let amp = 2*sqrt(ca^2 + sa^2)
let np = length(vc)
let nh = floor(np/2)
let drift = (mean(vc[nh,np-1]) - mean(vc[0,nh-1]))*1e3
let vcmm = mean(vc)
let vgm = mean(v(vg))
let idd = -mean(i(vdd))*1e3
let zt2 = amp/0.45e-3
let zt1 = $zts
let dr1 = $drs
let drop = 20*log10(zt1/zt2)
let vsdp = vecmin(v(sbp) - v(ifp))
let vsdn = vecmin(v(sbn) - v(ifn))
let vsdb = vecmin(v(sbp) - v(ifn))
let vsdd = vecmin(v(sbn) - v(ifp))
let vsdmin = vsdp
if vsdn < vsdmin
  let vsdmin = vsdn
end
if vsdb < vsdmin
  let vsdmin = vsdb
end
if vsdd < vsdmin
  let vsdmin = vsdd
end
let vifmax = vecmax(v(ifp))
echo "cm_drift_big_mv = $&drift"
if abs(drift) <= 1
    if abs(dr1) <= 1
      echo "zt_big_ohm = $&zt2"
      echo "zt_drop_db = $&drop"
      echo "vcm_big_v = $&vcmm"
      echo "vif_max_big_v = $&vifmax"
      echo "vsd_min_big_v = $&vsdmin"
    end
else
    echo "unsettled: drift $&drift mV, no figures"
end
.endc
.end
