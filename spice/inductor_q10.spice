* ----------------------------------------------------------------------------
* inductor_q10.spice   lumped inductor, Q = 10 at 2.45 GHz
* ----------------------------------------------------------------------------
.subckt inductor_q10 a b l=1n
L1 a   mid {l}
R1 mid b   {2*3.141592653589793*2.45e9*l/10}
.ends inductor_q10
