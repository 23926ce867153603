* ----------------------------------------------------------------------------
* lacmix_core.spice   the drawn core: five cells joined
* ----------------------------------------------------------------------------
* VDDB is the bias cell's own supply, joined to VDD through the probe at the
* level above.

.subckt lacmix_core VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN
XGM   GP GN SP SN DP DN IGM PDX VSS                  lacmix_gm
XQUAD DP DN SBP SBN LOP LON VG IFP IFN PDB VDD VSS   lacmix_quad
XLOAD IFP IFN CMS VSS                                lacmix_ifload
XOTA  CMS VREF VG IOTA PDB VDD VSS                   lacmix_ota
XBIAS PD IGM IOTA VG VREF PDX PDB VDDB VSS           lacmix_bias
.ends lacmix_core
