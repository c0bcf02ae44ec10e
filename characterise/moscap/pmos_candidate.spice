* The PMOS candidate: the same gate area in an n-well, gate on G and well, source and drain on K
.subckt moscap_test G K MT MB GND
XMC K G K K sg13_lv_pmos w=160u l=10u ng=16 m=1
XCM MT MB cap_cmim w=25.8e-6 l=25.8e-6 m=4
.ends
