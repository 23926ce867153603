* lacmix block bench fold_tank: where the fold tanks resonate, the whole macro with the LO static in balance, RF quiet
* ----------------------------------------------------------------------------
* tb_fold_tank.sp   fold tank resonance across DP and DN
* ----------------------------------------------------------------------------
* A differential 1 A test current into DP and DN reads the tank impedance.
* No figure with the bias core off.
.include spice/lacmix.spice
.include benches/fixtures.spice
VDD  vdd  0       {vdd}
VFIX vfix 0       {vdd}
VPD  pd   0       0
XDUT vdd  0       pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn     0 lacmix_rfsrc arf=0
XLO  lop  lon     0 lacmix_losrc alo=0
XIF  ifp  ifn     vfix 0 lacmix_ifamp
IDP  0    xdut.dp dc 0 ac 0.5
IDN  0    xdut.dn dc 0 ac 0.5 180
.control
op
let ibias = abs(v.xdut.xtop.vprobe#branch)*1e6
echo "ibias_ua = $&ibias"
set ibias_op = $&ibias
ac lin 241 2.0e9 3.2e9
let mz = mag(v(xdut.dp)-v(xdut.dn))
let kpk = vecmax(mz)
meas ac fpk max_at mz from=2.0e9 to=3.2e9
meas ac zband min mz from=2.40e9 to=2.48e9
let fghz = fpk/1e9
echo "z_peak_ohm = $&kpk"
echo "z_band_ohm = $&zband"
* live bias core only
let ib = $ibias_op
if ib > 10
  echo "f_peak_ghz = $&fghz"
else
  echo "note: the bias current is $ibias_op uA: the bias core is off, no f_peak_ghz"
end
.endc
.end
