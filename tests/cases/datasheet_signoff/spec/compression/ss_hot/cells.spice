* The cells of bench compression
* lacmix_core, extracted by the project
.subckt lacmix_core A B
R1 A B 1
.ends lacmix_core
