* lacmix active_power: LO running, RF at -40 dBm (specification, how each row is measured: active_power)
* The conditions are those of the conversion-gain run at 2.454 GHz, so this
* deck is that one; lacmix.post takes vdd times the mean supply current of the
* macro's VDD source over its 500 ns window, which holds whole LO periods.
.include benches/tb_gain.sp
