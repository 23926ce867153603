* ----------------------------------------------------------------------------
* settle.spice   each corner's settling before an LO-running window
* ----------------------------------------------------------------------------
* Each value is the corner's wake-up time plus 10 %, rounded up to 10 ns,
* or longer where a run started from the operating point settles slower.
* There VG must rise from its static value to its LO-running one (0.41 to
* 0.61 V at ss_hot), which the wake-up assist does not speed. At ss_cold and
* ss_hot the windows drifted up to 0.73 and 1.33 mV after the wake-up time,
* so those two settle 0.40 and 0.36 us. A corner that is none of these
* (crossings, other supplies) takes the largest value.
* Wake-up times from `signoff sim signoff/lacmix.toml wakeup`, each corner,
* extracted core.
* A large-signal run (above -20 dBm) settles at least settle_large, because
* its IF common mode moves with the signal and settles slower.
*
*                       settling   wake-up    corner
.csparam settle_tt      = 0.18u  $ 0.160 us   tt       1.0 V   27 C
.csparam settle_ss_cold = 0.40u  $ 0.280 us   ss_cold  0.9 V  -20 C
.csparam settle_ss_hot  = 0.36u  $ 0.221 us   ss_hot   0.9 V   85 C
.csparam settle_ff_hot  = 0.16u  $ 0.139 us   ff_hot   1.1 V   85 C
.csparam settle_ff_cold = 0.16u  $ 0.144 us   ff_cold  1.1 V  -20 C
.csparam settle_large   = 0.50u  $ -14 dBm: drift 1.0 mV at 0.16 us (ff_hot)
* the corner as the kit's libraries set it
.csparam settle_ntox    = {sg13g2_lv_nmos_toxo}
.csparam settle_ptox    = {sg13g2_lv_pmos_toxo}
.csparam settle_rsil    = {rsh_rsil}
.csparam settle_cpara   = {cap_cpara}
.csparam settle_vdd     = {vdd}
.control
let settle_temp = $temp
* MOS library: 0 tt, 1 ss, 2 ff, 9 other
let settle_mos = 9
if abs(settle_ntox - 1.00) < 1e-6 & abs(settle_ptox - 1.00) < 1e-6
  let settle_mos = 0
end
if abs(settle_ntox - 1.04) < 1e-6 & abs(settle_ptox - 1.04) < 1e-6
  let settle_mos = 1
end
if abs(settle_ntox - 0.96) < 1e-6 & abs(settle_ptox - 0.96) < 1e-6
  let settle_mos = 2
end
* passives: 0 typ, 1 wcs, 2 bcs, 9 other
let settle_pas = 9
if abs(settle_rsil - 7.00) < 1e-6 & abs(settle_cpara - 1.0) < 1e-6
  let settle_pas = 0
end
if abs(settle_rsil - 7.98) < 1e-6 & abs(settle_cpara - 1.1) < 1e-6
  let settle_pas = 1
end
if abs(settle_rsil - 6.02) < 1e-6 & abs(settle_cpara - 0.9) < 1e-6
  let settle_pas = 2
end
* the largest, then the corner's own
let tsettle = settle_tt
if settle_ss_cold > tsettle
  let tsettle = settle_ss_cold
end
if settle_ss_hot > tsettle
  let tsettle = settle_ss_hot
end
if settle_ff_hot > tsettle
  let tsettle = settle_ff_hot
end
if settle_ff_cold > tsettle
  let tsettle = settle_ff_cold
end
if settle_mos = 0 & settle_pas = 0 & abs(settle_vdd - 1.0) < 1e-6 & abs(settle_temp - 27) < 1e-6
  let tsettle = settle_tt
end
if settle_mos = 1 & settle_pas = 1 & abs(settle_vdd - 0.9) < 1e-6 & abs(settle_temp + 20) < 1e-6
  let tsettle = settle_ss_cold
end
if settle_mos = 1 & settle_pas = 1 & abs(settle_vdd - 0.9) < 1e-6 & abs(settle_temp - 85) < 1e-6
  let tsettle = settle_ss_hot
end
if settle_mos = 2 & settle_pas = 2 & abs(settle_vdd - 1.1) < 1e-6 & abs(settle_temp - 85) < 1e-6
  let tsettle = settle_ff_hot
end
if settle_mos = 2 & settle_pas = 2 & abs(settle_vdd - 1.1) < 1e-6 & abs(settle_temp + 20) < 1e-6
  let tsettle = settle_ff_cold
end
* large signals
let tsettle_large = tsettle
if settle_large > tsettle_large
  let tsettle_large = settle_large
end
.endc
