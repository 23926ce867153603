* The cells of bench offset
* lacmix_gm, extracted by the project
* lacmix_gm
.subckt lacmix_gm A B
R1 A B 1
.ends lacmix_gm

* lacmix_quad, extracted by the project
* lacmix_quad
.subckt lacmix_quad A B
R1 A B 1
.ends lacmix_quad

* lacmix_ota, extracted by the project
* lacmix_ota
.subckt lacmix_ota A B
R1 A B 1
.ends lacmix_ota

* lacmix_ifload
.subckt lacmix_ifload A B
R1 A B 1
.ends lacmix_ifload

* lacmix_bias
.subckt lacmix_bias A B
R1 A B 1
.ends lacmix_bias

