* lacmix_ota, extracted by the project
.subckt lacmix_ota CMS VREF VG IOTA PDB VDD VSS
.ends
