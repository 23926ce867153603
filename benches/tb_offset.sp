* lacmix if_offset: RF quiet, LO running at 2.450 GHz (specification, how each row is measured: if_offset)
* One mismatch sample a run (signoff draws the seed). The RF sources are quiet
* and their 50 ohm terminate the pins. The run settles for the corner's
* tsettle (benches/settle.spice: its wake-up time with margin) and keeps the
* 200 ns after it (490 whole LO periods); lacmix.post prints vos_mv, the
* signed mean of V(IFP)-V(IFN). The step is capped at 20 ps: against 10 ps,
* vos_mv moved at most 0.023 mV on seeds 1-5 at ss_cold, in a run 10-17 %
* shorter. Under that cap the truncation error, not the cap, set the step:
* the run loosens trtol from 20 to 100, 33 % shorter, vos_mv moved at most
* 0.036 mV on seeds 1-3 at ss_cold.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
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
