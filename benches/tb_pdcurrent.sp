* lacmix powerdown_current: PD asserted, LO stopped, RF quiet
* ----------------------------------------------------------------------------
* tb_pdcurrent.sp   power-down supply current
* ----------------------------------------------------------------------------
* Three 2 us runs from the power-down operating point: LO stopped (the row's
* figure), LO running, and PD at VDD/2. A fourth, 200 ns with the LO running,
* saves every node for the largest terminal voltage of any device, because
* the LO reaches gates parked at VDD.
.include spice/lacmix.spice
.include benches/fixtures.spice
.param pdfrac=1
.param alo=0
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   {pdfrac*vdd}
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf=0
XLO  lop  lon 0 lacmix_losrc alo={alo} flo=2.450e9
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
save vdd#branch
tran 1n 2u
linearize
let isup = vdd#branch
wrdata pd.txt isup
alterparam alo=0.3455
reset
save vdd#branch
tran 20p 2u 0 10p
linearize
let isup = vdd#branch
wrdata pd_lo.txt isup
reset
save all
tran 20p 200n 180n 10p
write pd_lo_nodes.raw
alterparam alo=0
alterparam pdfrac=0.5
reset
save vdd#branch
tran 1n 2u
linearize
let isup = vdd#branch
wrdata pd_mid.txt isup
echo "tstop_s = 2e-6"
.endc
.end
