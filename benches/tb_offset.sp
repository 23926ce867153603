* lacmix if_offset: RF quiet, LO running at 2.450 GHz
* ----------------------------------------------------------------------------
* tb_offset.sp   IF offset, one mismatch sample a run
* ----------------------------------------------------------------------------
* The step is capped at 20 ps and trtol loosened to 100, because against 10 ps
* and trtol 20 vos_mv moved at most 0.023 and 0.036 mV (seeds 1-5 and 1-3,
* ss_cold, extracted core) in runs 10-17 % and 33 % shorter.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param flo=2.450e9
.csparam flo={flo}
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf=0
XLO  lop  lon 0 lacmix_losrc alo=0.3455 flo={flo}
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
option trtol=100
save v(ifp) v(ifn) v.xdut.xtop.vprobe#branch
let tstop = tsettle + 200n
tran 20p $&tstop $&tsettle 20p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
wrdata tran.txt v(ifp) v(ifn) iprobe
echo "flo_hz = $&flo"
echo "tsettle_s = $&tsettle"
echo "tstop_s = $&tstop"
echo "window_s = 200e-9"
.endc
.end
