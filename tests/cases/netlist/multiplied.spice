.subckt pair D G S B
XM1 D G S B sg13_lv_pmos w=60u l=0.13u ng=20 m=2
.ends
