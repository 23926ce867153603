* lacmix active_power: LO running, RF at -40 dBm
* ----------------------------------------------------------------------------
* tb_power.sp   active power, the gain run at 2.454 GHz
* ----------------------------------------------------------------------------
.include benches/tb_gain.sp
