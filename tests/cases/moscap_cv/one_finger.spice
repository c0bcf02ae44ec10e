* One 10 um x 10 um finger and one MIM unit, with the ports of moscap_test
.subckt moscap_test G K MT MB GND
XMC K G K K sg13_lv_nmos w=10u l=10u ng=1 m=1
XCM MT MB cap_cmim w=10e-6 l=10e-6 m=1
.ends
