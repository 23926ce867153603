* lacmix block bench quad_cmloop: common-mode loop gain of quad + IF load + OTA, LO static in balance, RF quiet
* ----------------------------------------------------------------------------
* tb_quad_cmloop.sp   block common-mode loop gain and IF pole
* ----------------------------------------------------------------------------
* Copies 1 and 2 take a series voltage and a shunt current at the OTA's
* output, T = (Tv Ti - 1) / (Tv + Ti + 2). Copy 3 gives the IF pole and
* copy 4 the power-down currents.
.include spice/lacmix.spice
.include benches/fixtures.spice

* rest of the macro, ideal IVG, IOTA and VREF
.subckt qbench VDDQ VDDO VGO VGQ IFP IFN ivg=5u iota=3.9u pdbv=1
XLFAP VDDQ DP   inductor_q10 l={lfa}
XLFAN VDDQ DN   inductor_q10 l={lfa}
XLFBP VDDQ SBP  inductor_q10 l={lfb}
XLFBN VDDQ SBN  inductor_q10 l={lfb}
Xquad DP   DN   SBP SBN LOP LON VGQ IFP IFN PDB VDDQ 0 lacmix_quad
Xload IFP  IFN  CMS 0 lacmix_ifload
Xota  CMS  VREF VGO IOTA PDB VDDO 0 lacmix_ota
IVG   VGQ  0    {ivg}
IIOTA IOTA 0    {iota}
VREF  VREF 0    0.155
VPDB  PDB  0    {pdbv*vdd}
VFIX  VFIX 0    {vdd}
Xif   IFP  IFN  VFIX 0 lacmix_ifamp
Xlo   LOP  LON  0 lacmix_losrc alo=0 flo=2.45e9
.ends qbench

VDD VDD 0 {vdd}
* copy 1, voltage injection, OTA on its own supply
VDDO1 VDDO1 0     {vdd}
X1    VDD   VDDO1 VGO1 VGQ1 IFP1 IFN1 qbench
VINJ  VGQ1  VGO1  dc 0 ac 1
* copy 2, current injection at J2
X2   VDD  VDD  VGO2 VGQ2 IFP2 IFN2 qbench
VR   VGO2 J2   0
VF   J2   VGQ2 0
IINJ 0    J2   dc 0 ac 1
* copy 3, IF pole
X3   VDD  VDD  VG3 VG3 IFP3 IFN3 qbench
IIFP 0    IFP3 dc  0 ac 1
IIFN IFN3 0    dc  0 ac 1
* copy 4, power-down, quad on its own supply
VDDQ4 VDDQ4 0     {vdd}
VDDO4 VDDO4 0     {vdd}
X4    VDDQ4 VDDO4 VG4 VG4 IFP4 IFN4 qbench ivg=0 iota=0 pdbv=0

.control
op
let vcm = (v(ifp1)+v(ifn1))/2
let vgq = v(vgq1)
let ipdq = -i(vddq4)*1e6
echo "vcm_static_v = $&vcm"
echo "vg_static_v = $&vgq"
echo "i_quad_pd_ua = $&ipdq"
let ipdo = -i(vddo4)*1e6
echo "i_ota_pd_ua = $&ipdo"
let vgpd = v(vg4)
echo "vg_pd_v = $&vgpd"
let iota = -i(vddo1)*1e6
let tailsd = v(vdd) - v(x1.xota.tail)
let vd1 = v(x1.xota.d1)
echo "i_ota_ua = $&iota"
echo "ota_tail_vsd_v = $&tailsd"
echo "ota_d1_v = $&vd1"
ac dec 100 10k 1G
let tv = -v(vgo1)/v(vgq1)
let ti = -i(vr)/i(vf)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dcg = tdb[0]
echo "dc_loop_gain_db = $&dcg"
let n = length(tdb)
let k = 1
let found = 0
while k < n
  if found = 0
    if tdb[k] < 0
      if tdb[k-1] >= 0
        let fr = (0 - tdb[k-1])/(tdb[k] - tdb[k-1])
        let lf = log10(frequency[k-1]) + fr*(log10(frequency[k]) - log10(frequency[k-1]))
        let ugf = 10^lf/1e6
        let ph = tph[k-1] + fr*(tph[k] - tph[k-1])
        let pm = 180 + ph
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo "ugf_mhz = $&ugf"
  echo "pm_deg = $&pm"
else
  echo "no 0 dB crossing: no pm_deg"
end
let zd = mag(v(ifp3) - v(ifn3))
let z0 = zd[0]
let zlim = z0/sqrt(2)
let k = 1
let found = 0
while k < n
  if found = 0
    if zd[k] < zlim
      let fr = (zd[k-1] - zlim)/(zd[k-1] - zd[k])
      let fp = (frequency[k-1] + fr*(frequency[k] - frequency[k-1]))/1e6
      let found = 1
    end
  end
  let k = k + 1
end
let rdiff = z0
echo "rdiff_ohm = $&rdiff"
if found = 1
  echo "if_pole_mhz = $&fp"
end
.endc
.end
