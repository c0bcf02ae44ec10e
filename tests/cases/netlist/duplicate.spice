.subckt isowell_test D1 G1 S1 D2 G2 S2 B ISO GND
XM1 D1 G1 S1 B sg13_lv_nmos w=30u l=0.13u ng=10 m=1
xm1 D2 G2 S2 B sg13_lv_nmos w=30u l=0.13u ng=10 m=1
.ends
