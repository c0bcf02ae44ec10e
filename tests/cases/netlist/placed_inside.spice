* subcircuits placed inside themselves, directly and through another
.subckt loop A B
XM1 A B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL A B loop
.ends
.subckt outer A B
XI A B inner
.ends
.subckt inner A B
XO B A outer
.ends
