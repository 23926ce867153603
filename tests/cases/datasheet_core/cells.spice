* The cells of bench gain
* lacmix_core, extracted by the project
* lacmix_core
.subckt lacmix_core VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN
R0 VDD VSS 1k
.ends lacmix_core
