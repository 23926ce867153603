* ----------------------------------------------------------------------------
* lacmix.spice   the macro: drawn core, inductors, bias probe
* ----------------------------------------------------------------------------
* The core (lacmix_core) is simulated from its extraction, build/extracted/,
* made by `make extracted`; signoff supplies it to every deck. Nothing at this
* level is ideal but the lumped inductors (Q = 10 at 2.45 GHz) and the 0 V
* probe in series with the bias cell's supply.
.include inductor_q10.spice

* inductor values, one place
* Every block bench that stands in for the rest of the macro takes them from
* here (review R3-6).
.param lg=1.7n ls=4.8n lfa=28n lfb=26n

* Inductors and the bias probe around the core.
.subckt lacmix_top VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB
* Gate inductors, 1.7 nH: with Ls and the gate's explicit 1.1 pF gate-source cap they
* tune the input to 2.44 GHz (Lg + Ls = 6.5 nH, under the 12 nH that keeps Q = 10 loss small).
XLGP RFP GP inductor_q10 l={lg}
XLGN RFN GN inductor_q10 l={lg}
* Degeneration, 4.8 nH: sets the real part of the input impedance, gm*Ls/Ct = 50 ohm a side
* (with the inductors' own series loss), Zin = 100.4 - j0.3 ohm at tt.
XLSP SP VSS inductor_q10 l={ls}
XLSN SN VSS inductor_q10 l={ls}
* Fold inductors: LFA at the Gm drains and LFB at the quad's source nodes carry the DC to
* VDD. At 2.44 GHz Cc (3 pF, 22 ohm) joins DP to SBP, so each side is one tank: LFA || LFB
* with the capacitance of both nodes (the core's extraction).
* LFA 28 nH and LFB 26 nH (13.5 nH in parallel) put that tank's peak at 2.45 GHz at tt on the
* extracted core (bench fold_tank); its parallel loss, Q w L = 2.1 kohm a side, stands far
* above the quad's input (about 65 ohm a side), so the RF current reaches the switches.
* At 20 nH and 18 nH the tank peaked at 2.85 GHz and shunted RF current in the band.
* The quad's DC flows through LFB's series resistance, so SBP and SBN sit a little under VDD.
XLFAP VDD DP inductor_q10 l={lfa}
XLFAN VDD DN inductor_q10 l={lfa}
XLFBP VDD SBP inductor_q10 l={lfb}
XLFBN VDD SBN inductor_q10 l={lfb}
* The bias probe: the bias cell's supply current.
VPROBE VDD VDDB 0
.ends lacmix_top

* The macro with its inductors and probe around the drawn core.
.subckt lacmix VDD VSS PD RFP RFN LOP LON IFP IFN
XTOP  VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB                    lacmix_top
XCORE VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN         lacmix_core
.ends lacmix

* The same with the common-mode loop's wire cut: the OTA's end (VGO) and the
* switches' and bias cell's end (VGI) brought out for the loop-gain bench.
* lacmix_core_open is the core's extraction with that cut (lacmix.breakloop,
* `make extracted`); the bench includes it.
.subckt lacmix_open VDD VSS PD RFP RFN LOP LON IFP IFN VGO VGI
XTOP  VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB                    lacmix_top
XCORE VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN VGO VGI lacmix_core_open
.ends lacmix_open
