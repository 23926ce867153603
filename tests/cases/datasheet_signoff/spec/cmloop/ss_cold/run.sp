* run
.subckt lacmix_core_open A B
R1 A B 1
.ends lacmix_core_open
.end
