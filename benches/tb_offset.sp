* lacmix if_offset: RF quiet, LO running at 2.450 GHz (specification, how each row is measured: if_offset)
* One mismatch sample a run (signoff draws the seed). The RF sources are quiet
* and their 50 ohm terminate the pins. The run settles 0.5 us (at least every
* corner's wake-up time) and keeps the last 200 ns (490 whole LO periods);
* lacmix.post prints vos_mv, the signed mean of V(IFP)-V(IFN).
.include spice/lacmix.spice
.include benches/fixtures.spice
.param flo=2.450e9
.csparam flo={flo}
VDD vdd 0 {vdd}
VFIX vfix 0 {vdd}
VPD pd 0 0
XDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmix
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0.3455 flo={flo}
XIF ifp ifn vfix 0 lacmix_ifamp
.control
save v(ifp) v(ifn) v.xdut.xcore.vprobe#branch
tran 10p 0.7u 0.5u 10p
linearize
let iprobe = v.xdut.xcore.vprobe#branch
wrdata tran.txt v(ifp) v(ifn) iprobe
echo "flo_hz = $&flo"
echo "tstop_s = 0.7e-6"
echo "window_s = 200e-9"
.endc
.end
