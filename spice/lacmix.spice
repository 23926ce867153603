* lacmix: the macro's top level (architecture, cells and ports).
* The five leaf cells come from their xschem schematics (build/netlist/, made
* by `make netlist`); signoff supplies them to every deck. Nothing in the macro
* is ideal but the lumped inductors (Q = 10 at 2.45 GHz) and the 0 V probe in
* series with the bias cell's supply.
.include inductor_q10.spice

* The lumped inductors' values, in one place: the macro below and every block
* bench that stands in for the rest of the macro take them from here (review R3-6).
.param lg=1.7n ls=4.8n lfa=20n lfb=18n

* lacmix_open is the whole macro with the common-mode loop's one wire, from
* the OTA output (VGO) to the switches' gate bias (VGI), brought out, so that
* the loop-gain bench can break it; lacmix ties the two together.
.subckt lacmix_open VDD VSS PD RFP RFN LOP LON IFP IFN VGO VGI
* Gate inductors, 1.7 nH: with Ls and the gate's explicit 1.1 pF gate-source cap they
* tune the input to 2.44 GHz (Lg + Ls = 6.5 nH, under the 12 nH that keeps Q = 10 loss small).
XLGP RFP GP inductor_q10 l={lg}
XLGN RFN GN inductor_q10 l={lg}
* Degeneration, 4.8 nH: sets the real part of the input impedance, gm*Ls/Ct = 50 ohm a side
* (with the inductors' own series loss), Zin = 100.4 - j0.3 ohm at tt.
XLSP SP VSS inductor_q10 l={ls}
XLSN SN VSS inductor_q10 l={ls}
* Fold inductors: carry the DC to VDD and stand high (Q*w*L, about 3 kohm) at 2.44 GHz, so the
* RF current goes through Cc into the quad. LFA 20 nH at the drains; LFB 18 nH at the
* quad's source nodes (19 mV of DC drop at 0.7 mA).
XLFAP VDD DP inductor_q10 l={lfa}
XLFAN VDD DN inductor_q10 l={lfa}
XLFBP VDD SBP inductor_q10 l={lfb}
XLFBN VDD SBN inductor_q10 l={lfb}
* The bias probe: the bias cell's supply current.
VPROBE VDD VDDB 0
XGM GP GN SP SN DP DN IGM PDX VSS lacmix_gm
XQUAD DP DN SBP SBN LOP LON VGI IFP IFN PDB VDD VSS lacmix_quad
XLOAD IFP IFN CMS VSS lacmix_ifload
XOTA CMS VREF VGO IOTA PDB VDD VSS lacmix_ota
XBIAS PD IGM IOTA VGI VREF PDX PDB VDDB VSS lacmix_bias
.ends lacmix_open

.subckt lacmix VDD VSS PD RFP RFN LOP LON IFP IFN
XCORE VDD VSS PD RFP RFN LOP LON IFP IFN VG VG lacmix_open
.ends lacmix
