* lacmix two-tone: two RF tones of equal available power, 1 MHz apart, LO running
* ----------------------------------------------------------------------------
* tb_twotone.sp   two-tone IIP3 on the transistors
* ----------------------------------------------------------------------------
* Tones at 2.454 and 2.455 GHz, LO at 2.450 GHz: IF tones at 4 and 5 MHz,
* third-order products at 3 and 6 MHz. The 1 us window holds whole periods
* of every tone. prf is each tone's available power, tone2=0 turns the
* second tone off (the numerical-floor run), and tmax is the step cap.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param prf=-30
.param tone2=1
.param tmax=10p
.param tsettle_min=0
.param flo=2.450e9
.param frf1=2.454e9
.param frf2=2.455e9
.csparam flo={flo}
.csparam frf1={frf1}
.csparam frf2={frf2}
.csparam prfv={prf}
.csparam tone2v={tone2}
.csparam tmaxv={tmax}
.csparam tsettle_min={tsettle_min}
.csparam arf={sqrt(800*pow(10,(prf-30)/10))/2}
.csparam vddv={vdd}

VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rf2src arf={sqrt(800*pow(10,(prf-30)/10))/2} f1={frf1} f2={frf2} on2={tone2}
XLO  lop  lon 0 lacmix_losrc alo=0.3455 flo={flo}
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
save v(rfp) v(rfn) v(ifp) v(ifn) vdd#branch v.xdut.xtop.vprobe#branch
* longer settling on request
if tsettle_min > tsettle
  let tsettle = tsettle_min
end
* 10 ps output grid, step capped at tmax
let tstop = tsettle + 1u
tran 10p $&tstop $&tsettle $&tmaxv
linearize
let iprobe = v.xdut.xtop.vprobe#branch
let isup = vdd#branch
wrdata tran.txt v(rfp) v(rfn) v(ifp) v(ifn) iprobe isup
echo "flo_hz = $&flo"
echo "frf1_hz = $&frf1"
echo "frf2_hz = $&frf2"
echo "prf_dbm = $&prfv"
echo "tone2 = $&tone2v"
echo "tmax_s = $&tmaxv"
echo "arf_v = $&arf"
echo "vdd_v = $&vddv"
echo "tsettle_s = $&tsettle"
echo "tstop_s = $&tstop"
echo "window_s = 1.0e-6"
.endc
.end
