* lacmix wake_up: from the power-down pin's release with the LO running (specification, how each row is measured: wake_up)
* First a live run (PD low throughout, LO running) settles for the corner's
* tsettle (benches/settle.spice: its wake-up time with margin) and keeps
* 100 ns (245 whole LO periods): the corner's live active state. Then PD is
* held high from the operating point, which holds the bias at zero current,
* the LO runs from t = 0, PD falls in 1 ns at 100 ns, and the run lasts 4 us
* after the release. lacmix.post prints t_wake_us only when the released run
* ends in the live state (bias current within 2 %, IF common mode within
* 10 mV) and neither run's IF common mode drifts over 1 mV across its
* window: a macro that never woke gives none. Both runs cap the step at
* 20 ps: against 10 ps, t_wake_us moved 0.2 ns at tt, ss_hot and ss_cold,
* the released run 26 % shorter at tt (a 50 ps cap ran slower than 20 ps).
* Under that cap the truncation error set the step: both runs loosen trtol
* from 20 to 100, the bench 29-33 % shorter, t_wake_us 1.9 to 3.3 ns lower
* at tt, ss_hot and ss_cold. The reset restores the deck's options, so the
* released run sets trtol again.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param flo=2.450e9
.param pdhigh=0
.csparam flo={flo}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
VFIX vfix 0 {vdd}
VPD pd 0 pwl(0 {pdhigh} 100n {pdhigh} 101n 0)
XDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmix
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0.3455 flo={flo}
XIF ifp ifn vfix 0 lacmix_ifamp
.control
option trtol=100
save v(ifp) v(ifn) v.xdut.xtop.vprobe#branch
let tlive = tsettle + 100n
tran 20p $&tlive $&tsettle 20p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
wrdata live.txt v(ifp) v(ifn) iprobe
alterparam pdhigh=$&vddv
reset
option trtol=100
save v(ifp) v(ifn) v.xdut.xtop.vprobe#branch
tran 20p 4.1u 0 20p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
wrdata wake.txt v(ifp) v(ifn) iprobe
echo "flo_hz = $&flo"
echo "tsettle_s = $&tsettle"
echo "tlive_s = $&tlive"
echo "live_window_s = 100e-9"
echo "t_release_s = 100e-9"
.endc
.end
