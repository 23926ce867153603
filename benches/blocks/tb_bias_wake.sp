* lacmix block bench bias_wake: lacmix_bias wake-up from power-down
* ----------------------------------------------------------------------------
* tb_bias_wake.sp   bias wake-up from power-down
* ----------------------------------------------------------------------------
* PD is high from the operating point and falls in 1 ns at 100 ns.
* t_bias_us is the last time the supply current lies outside 2 % of its
* final value, less the release time.

VDDS   vsup 0    dc {vdd}
VPROBE vsup vddb 0
VPD    pd   0    pwl(0 {vdd} 100n {vdd} 101n 0)
XB     pd   igm  iota ivg vref pdx pdb vddb 0 lacmix_bias

.include benches/blocks/bias_loads.spice

.control
save i(vprobe) i(vmgm) v(vref)
tran 0.5n 1.5u 0 1n
linearize
let ib = i(vprobe)*1e6
let ig = i(vmgm)*1e6
let t = time
meas tran ifin avg i(vprobe) from=1.2u to=1.5u
meas tran gfin avg i(vmgm) from=1.2u to=1.5u
meas tran vfin avg v(vref) from=1.2u to=1.5u
let outb = abs(i(vprobe) - ifin) gt 0.02*abs(ifin)
let tb = vecmax(outb*t) - 100n
let outg = abs(i(vmgm) - gfin) gt 0.02*abs(gfin)
let tg = vecmax(outg*t) - 100n
let outv = abs(v(vref) - vfin) gt 0.005
let tv = vecmax(outv*t) - 100n
let tbus = tb*1e6
let tgus = tg*1e6
let tvus = tv*1e6
let ifua = ifin*1e6
let gfua = gfin*1e6
echo "ibias_final_ua = $&ifua"
echo "igm_final_ua = $&gfua"
* a core that stayed off gives no time
if ifua > 10
  echo "t_bias_us = $&tbus"
else
  echo "note: the bias current ends at $&ifua uA: the core did not start, no t_bias_us"
end
echo "t_igm_us = $&tgus"
echo "t_vref_5mv_us = $&tvus"
.endc
.end
