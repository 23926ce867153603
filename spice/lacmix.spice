* ----------------------------------------------------------------------------
* lacmix.spice   the macro: drawn core, inductors, bias probe
* ----------------------------------------------------------------------------
* The core is the extraction that signoff supplies to every deck. Only the
* lumped inductors and the 0 V bias probe are ideal at this level.
.include inductor_q10.spice

* inductor values, set only here
* Every block bench that stands in for the rest of the macro reads them.
.param lg=1.7n ls=4.8n lfa=28n lfb=26n

* ----------------------------------------------------------------------------
* inductors and bias probe
* ----------------------------------------------------------------------------
.subckt lacmix_top VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB
* gate, 1.7 nH, with Ls and CXP tunes the input to 2.44 GHz
XLGP  RFP GP  inductor_q10 l={lg}
XLGN  RFN GN  inductor_q10 l={lg}
* degeneration, 4.8 nH, 50 ohm real part a side (Zin 100.4 - j0.3 ohm, tt)
XLSP  SP  VSS inductor_q10 l={ls}
XLSN  SN  VSS inductor_q10 l={ls}
* fold, LFA || LFB with both nodes' capacitance peaks at 2.45 GHz
* (fold_tank, tt, extracted core; 20 nH and 18 nH peaked at 2.85 GHz)
* Cc joins DP to SBP at RF, so each side is one tank. Its parallel loss of
* 2.1 kohm a side stands far above the quad's input (about 65 ohm).
* SBP and SBN sit a little under VDD, by the quad's DC in LFB's loss.
XLFAP VDD DP  inductor_q10 l={lfa}
XLFAN VDD DN  inductor_q10 l={lfa}
XLFBP VDD SBP inductor_q10 l={lfb}
XLFBN VDD SBN inductor_q10 l={lfb}
* bias cell's supply current
VPROBE VDD VDDB 0
.ends lacmix_top

* ----------------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------------
.subckt lacmix VDD VSS PD RFP RFN LOP LON IFP IFN
XTOP  VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB                    lacmix_top
XCORE VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN         lacmix_core
.ends lacmix

* ----------------------------------------------------------------------------
* macro with the common-mode loop cut
* ----------------------------------------------------------------------------
* VGO is the OTA's end of the cut and VGI the switches' and bias cell's end.
* lacmix_core_open is the core's extraction with that cut (lacmix.breakloop).
.subckt lacmix_open VDD VSS PD RFP RFN LOP LON IFP IFN VGO VGI
XTOP  VDD VSS RFP RFN GP GN SP SN DP DN SBP SBN VDDB                    lacmix_top
XCORE VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN VGO VGI lacmix_core_open
.ends lacmix_open
