* lacmix: the macro's top level (architecture, cells and ports).
* The five leaf cells come from their xschem schematics (build/netlist/, made
* by `make netlist`); signoff supplies them to every deck. Nothing in the macro
* is ideal but the lumped inductors (Q = 10 at 2.45 GHz) and the 0 V probe in
* series with the bias cell's supply.
.include inductor_q10.spice

* lacmix_open is the whole macro with the common-mode loop's one wire, from
* the OTA output (VGO) to the switches' gate bias (VGI), brought out, so that
* the loop-gain bench can break it; lacmix ties the two together.
.subckt lacmix_open VDD VSS PD RFP RFN LOP LON IFP IFN VGO VGI
* Gate inductors: with the gate's explicit shunt cap they tune the input to 2.44 GHz.
XLGP RFP GP inductor_q10 l=LG_NH
XLGN RFN GN inductor_q10 l=LG_NH
* Degeneration: Ls sets the real part of the input impedance, gm*Ls/Cgs = 50 ohm a side.
XLSP SP VSS inductor_q10 l=LS_NH
XLSN SN VSS inductor_q10 l=LS_NH
* Fold inductors: carry the DC to VDD and resonate their node's capacitance at 2.44 GHz.
XLFAP VDD DP inductor_q10 l=LFA_NH
XLFAN VDD DN inductor_q10 l=LFA_NH
XLFBP VDD SBP inductor_q10 l=LFB_NH
XLFBN VDD SBN inductor_q10 l=LFB_NH
* The bias probe: the bias cell's supply current.
VPROBE VDD VDDB 0
XGM GP GN SP SN DP DN IGM PDX VSS lacmix_gm
XQUAD DP DN SBP SBN LOP LON VGI IFP IFN VDD lacmix_quad
XLOAD IFP IFN CMS VSS lacmix_ifload
XOTA CMS VREF VGO IOTA PDB VDD VSS lacmix_ota
XBIAS PD IGM IOTA VGI VREF PDX PDB VDDB VSS lacmix_bias
.ends lacmix_open

.subckt lacmix VDD VSS PD RFP RFN LOP LON IFP IFN
XCORE VDD VSS PD RFP RFN LOP LON IFP IFN VG VG lacmix_open
.ends lacmix
