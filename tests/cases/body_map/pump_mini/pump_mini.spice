* one pump stage holding a load switch
.subckt pump_mini VIN CK CKB VOUT GND U1 D1 VLOAD
XMN11 U1 D1 VIN VOUT sg13_lv_nmos w=30u l=0.13u ng=12 m=1
XMN12 D1 U1 VIN VOUT sg13_lv_nmos w=30u l=0.13u ng=12 m=1
XMP11 U1 D1 VOUT GND sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XMP12 D1 U1 VOUT GND sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XC1U U1 CK cap_cmim w=25.8e-6 l=25.8e-6 m=4
XC1D D1 CKB cap_cmim w=25.8e-6 l=25.8e-6 m=4
XSW VOUT VLOAD GND load_switch
.ends
.subckt load_switch VOUT VLOAD GND
XMP1 G G VOUT VOUT sg13_lv_pmos w=1u l=1u ng=1 m=1
XMP2 VLOAD G VOUT VOUT sg13_lv_pmos w=4u l=0.5u ng=4 m=1
XMN1 G NB MID GND sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN2 MID NB GND GND sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN3 VLOAD NB GND GND sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN4 NB NB GND GND sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
