* lacmix: the macro's top level (architecture, cells and ports).
* The five leaf cells come from their xschem schematics (build/netlist/, made
* by `make netlist`); the three drawn ones (lacmix_gm, lacmix_quad, lacmix_ota)
* are simulated from their extractions (build/extracted/, `make extracted`).
* signoff supplies them to every deck. Nothing in the macro is ideal but the
* lumped inductors (Q = 10 at 2.45 GHz), the 0 V probe in series with the bias
* cell's supply, and the capacitors that stand for the routes between the
* drawn cells, which no cell's extraction holds.
.include inductor_q10.spice

* The lumped inductors' values, in one place: the macro below and every block
* bench that stands in for the rest of the macro take them from here (review R3-6).
.param lg=1.7n ls=4.8n lfa=28n lfb=26n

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
* Fold inductors: LFA at the Gm drains and LFB at the quad's source nodes carry the DC to
* VDD. At 2.44 GHz Cc (3 pF, 22 ohm) joins DP to SBP, so each side is one tank: LFA || LFB
* with the capacitance of both nodes (the drawn cells' extraction and the route loads).
* LFA 28 nH and LFB 26 nH (13.5 nH in parallel) put that tank's peak at 2.45 GHz at tt on the
* extracted core (bench fold_tank); its parallel loss, Q w L = 2.1 kohm a side, stands far
* above the quad's input (about 65 ohm a side), so the RF current reaches the switches.
* At 20 nH and 18 nH the tank peaked at 2.85 GHz and shunted RF current in the band.
* The quad's DC flows through LFB's series resistance, so SBP and SBN sit a little under VDD.
XLFAP VDD DP inductor_q10 l={lfa}
XLFAN VDD DN inductor_q10 l={lfa}
XLFBP VDD SBP inductor_q10 l={lfb}
XLFBN VDD SBN inductor_q10 l={lfb}
* Route loads between the drawn cells (the cells' own wiring is in their extractions; these
* routes are in none). Length from the core's floorplan (lacmix_gm 157 x 57 um below
* lacmix_quad 104 x 108 um, lacmix_ota 130 x 85 um beside it, the bias and IF load beyond
* the OTA) times the capacitance per length to the substrate of the metal used, from the
* kit's Magic extraction rules: metal3 12 aF/um2 and 31 aF/um an edge, 0.075 fF/um at 1 um
* wide, 0.087 fF/um at 2 um. Estimates, not extractions.
* DP/DN: 170 um of 2 um metal3, the Gm drains up past the quad to Cc and out to LFA.
CRDP DP VSS 15f
CRDN DN VSS 15f
* SBP/SBN: 60 um of 2 um metal3, the quad source nodes out to LFB.
CRSBP SBP VSS 5f
CRSBN SBN VSS 5f
* IFP/IFN: 100 um of 1 um metal3, the quad drains to the IF load and the IF pins.
CRIFP IFP VSS 7.5f
CRIFN IFN VSS 7.5f
* GP/GN, SP/SN, LOP/LON: 50 um of 1 um metal3 each, from the core's edge to the cells.
CRGP GP VSS 4f
CRGN GN VSS 4f
CRSP SP VSS 4f
CRSN SN VSS 4f
CRLOP LOP VSS 4f
CRLON LON VSS 4f
* VG: 150 um of 1 um metal3, quad to OTA to bias.
CRVG VGI VSS 11f
* Bias lines, 1 um metal3: IGM, PDX, PDB 200 um (bias to the Gm cell and across the core);
* IOTA, VREF, CMS 100 um (bias and IF load to the OTA).
CRIGM IGM VSS 15f
CRPDX PDX VSS 15f
CRPDB PDB VSS 15f
CRIOTA IOTA VSS 7.5f
CRVREF VREF VSS 7.5f
CRCMS CMS VSS 7.5f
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
