* A two-level netlist with a known flattening (written for lacmix.measure.devices):
* the top instance XA of cell pair holds two kit MOS devices, a capacitor and an
* instance of cell leaf, which holds a third MOS device on its inner node n1.
XA in out 0 pair
VS in 0 1
.subckt pair a b vss
XM1 b a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid a vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XC1 a b cap_cmim w=10u l=10u
XL b vss leaf
.ends pair
.subckt leaf x y
XM3 x n1 y y sg13_lv_pmos w=2u l=0.13u
.ends leaf
