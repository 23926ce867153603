* lacmix lumped inductor: L in series with R = 2*pi*2.45 GHz*L/10, so Q = 10 at 2.45 GHz.
* The specification keeps the gate, degeneration and fold inductors outside the drawn core as lumped models.
.subckt inductor_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.45e9*l/10}
.ends inductor_q10
