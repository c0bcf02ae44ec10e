* two NMOS whose gates are not crossed
.subckt xpair_test UN DN SN BN ISO UP DP SP BP GND
XMN1 UN SN SN BN sg13_lv_nmos w=30u l=0.13u ng=12 m=1
XMN2 DN SN SN BN sg13_lv_nmos w=30u l=0.13u ng=12 m=1
.ends
