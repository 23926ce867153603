* lacmix wake_up: from the power-down pin's release with the LO running
* ----------------------------------------------------------------------------
* tb_wakeup.sp   wake-up from the power-down release
* ----------------------------------------------------------------------------
* A live run first settles and keeps 100 ns as the live reference. Then PD
* is held high from the operating point, falls in 1 ns at 100 ns with the LO
* running, and the run lasts 4 us after the release.
* Both runs cap the step at 20 ps and loosen trtol to 100, because against
* 10 ps and trtol 20 t_wake_us moved 0.2 and 1.9-3.3 ns (tt, ss_hot, ss_cold,
* extracted core) in a bench 26 % and 29-33 % shorter. The reset restores
* the deck's options, so the released run sets trtol again.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param flo=2.450e9
.param pdhigh=0
.csparam flo={flo}
.csparam vddv={vdd}
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   pwl(0 {pdhigh} 100n {pdhigh} 101n 0)
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf=0
XLO  lop  lon 0 lacmix_losrc alo=0.3455 flo={flo}
XIF  ifp  ifn vfix 0 lacmix_ifamp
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
