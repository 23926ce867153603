* lacmix rf_match: differential S11 at the RF pins, LO static in balance, RF quiet (specification, how each row is measured: rf_match)
* .ac from the 100 ohm differential source (1 V differential EMF), 33 points
* from 2.40 to 2.48 GHz; lacmix.post takes the differential input impedance
* (V(RFP)-V(RFN)) over the current into RFP, and S11 against 100 ohm through
* scikit-rf. The operating point's bias current is printed: no figure when
* the bias core is off (review DR9).
.include spice/lacmix.spice
.include benches/fixtures.spice
VDD vdd 0 {vdd}
VFIX vfix 0 {vdd}
VPD pd 0 0
XDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmix
XRF rfp rfn 0 lacmix_rfsrc arf=0 acm=0.5
XLO lop lon 0 lacmix_losrc alo=0
XIF ifp ifn vfix 0 lacmix_ifamp
.control
op
let iprobe = v.xdut.xtop.vprobe#branch
wrdata op.txt iprobe
ac lin 33 2.40e9 2.48e9
let irfp = v.xrf.vp#branch
wrdata ac.txt v(rfp) v(rfn) irfp
.endc
.end
