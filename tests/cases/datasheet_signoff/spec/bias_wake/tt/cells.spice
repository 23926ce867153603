* The cells of bench bias_wake
* lacmix_bias, extracted by the project
.subckt lacmix_bias A B
R1 A B 1
.ends lacmix_bias
