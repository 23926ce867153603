* lacmix block bench quad_offset: IF differential DC offset of quad + IF load + OTA, RF quiet, LO running
* ----------------------------------------------------------------------------
* tb_quad_offset.sp   block IF offset, LO running
* ----------------------------------------------------------------------------
* The LO's start settles in about 0.1 us, and the 0.2-0.4 us window holds
* 490 LO periods. Run with --samples N for mismatch.
.include spice/lacmix.spice
.include benches/fixtures.spice

VDD   VDD  0    {vdd}
XLFAP VDD  DP   inductor_q10 l={lfa}
XLFAN VDD  DN   inductor_q10 l={lfa}
XLFBP VDD  SBP  inductor_q10 l={lfb}
XLFBN VDD  SBN  inductor_q10 l={lfb}
Xquad DP   DN   SBP SBN LOP LON VG IFP IFN PDB VDD 0 lacmix_quad
Xload IFP  IFN  CMS 0 lacmix_ifload
Xota  CMS  VREF VG IOTA PDB VDD 0 lacmix_ota
IVG   VG   0    5u
IIOTA IOTA 0    3.9u
VREF  VREF 0    0.155
VPDB  PDB  0    {vdd}
VFIX  VFIX 0    {vdd}
Xif   IFP  IFN  VFIX 0 lacmix_ifamp
Xlo   LOP  LON  0 lacmix_losrc alo=0.3455 flo=2.45e9

.control
save v(ifp) v(ifn)
tran 20p 0.4u 0.2u 20p
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
let vc = (v(ifp) + v(ifn))/2
let np = length(vc)
let nh = floor(np/2)
let drift = (mean(vc[nh,np-1]) - mean(vc[0,nh-1]))*1e3
let vos = mean(vd)*1e3
let vcm = mean(vc)
echo "cm_drift_mv = $&drift"
if abs(drift) <= 1
  echo "vos_mv = $&vos"
  echo "vcm_v = $&vcm"
else
  echo "unsettled: drift $&drift mV, no vos_mv"
end
.endc
.end
