# lacmix design notes

Each design failure met on the way: what failed, its cause, its fix. Figures
name the run that made them (command, corner, netlist).

## Transconductor (lacmix_gm, input match, fold inductors)

- **Drain current 1.04 mA a side, not 0.8 mA, with a 1:20 width replica.**
  Cause: at L = 0.13 um the drain-induced barrier lowering makes each M1 finger,
  its drain near VDD, carry about 19 % more than the diode-connected replica,
  its drain at Vgs. Fix: a one-finger replica of M1's 3.2 um unit and 17 M1
  fingers (1:20 in current, 1:17 in width); 0.809 mA at tt
  (`signoff sim signoff/lacmix.toml gm_ac --corner tt`, schematic). The same
  effect makes M1's current follow VDD: 0.722 mA at ss_cold, 0.907 mA at ff_hot.
- **Gate feed settled in 0.203 us at tt** with 3 pF DC-block caps and 3 kohm
  feed resistors, over the 0.2 us wake-up budget of the gate feed. Cause: the
  40 uA of IGM charging about 8 pF of gate capacitance, then the replica's
  1/gm tail. Fix: 2 pF block caps, the gate-source cap raised from 0.9 to
  1.1 pF to re-centre the match, 2 kohm feed; 0.150 us at tt, 0.181 us worst
  (`gm_tran`, all five corners, schematic).
- **First match gave Gm_eff = 11.5 mS**, so 0.76 of the quad source node's DC
  would flow as RF peak at -14 dBm. Fix: the larger gate-source cap lowers
  Q_in to 1.1: Gm_eff = 10.4 mS, share 0.67 (still over the plan's 0.5; see
  the compression row).
- **A settling measure with `cross=last` failed** where the waveform had no
  overshoot, and the bench then gave no figure. Fix: settling is found by a
  vector test in the control section.
