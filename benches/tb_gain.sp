* lacmix conversion_gain: RF at -40 dBm, LO running (specification, how each row is measured: conversion_gain)
* The whole mixer on transistors, the RF and LO sources and the IF amplifier
* fixture. The run settles 0.5 us (at least every corner's wake-up time,
* review DR8) and keeps the last 500 ns, which hold whole RF, LO and IF
* periods; lacmix.post
* takes the 4 MHz and f_RF DFT amplitudes at the macro's pins, and the IF
* amplifier tail's headroom (VFIX less its tail node) over the window.
.include spice/lacmix.spice
.include benches/fixtures.spice
.param frf=2.454e9
.param prf=-40
.csparam frf={frf}
.csparam flo={frf-4e6}
.csparam arf={sqrt(800*pow(10,(prf-30)/10))/2}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
VFIX vfix 0 {vdd}
VPD pd 0 0
XDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmix
XRF rfp rfn 0 lacmix_rfsrc arf={sqrt(800*pow(10,(prf-30)/10))/2} frf={frf}
XLO lop lon 0 lacmix_losrc alo=0.3455 flo={frf-4e6}
XIF ifp ifn vfix 0 lacmix_ifamp
.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.vg) vdd#branch v.xdut.xcore.vprobe#branch l.xdut.xcore.xlfap.l1#branch v(vfix) v(xif.tail)
tran 10p 1.0u 0.5u 10p
linearize
let vg = v(xdut.vg)
let iprobe = v.xdut.xcore.vprobe#branch
let isup = vdd#branch
let igm = l.xdut.xcore.xlfap.l1#branch
let ifamp_headroom = v(vfix)-v(xif.tail)
wrdata tran.txt v(rfp) v(rfn) v(ifp) v(ifn) vg iprobe isup igm ifamp_headroom
echo "frf_hz = $&frf"
echo "flo_hz = $&flo"
echo "arf_v = $&arf"
echo "vdd_v = $&vddv"
echo "tstop_s = 1.0e-6"
echo "window_s = 500e-9"
.endc
.end
