* buffer of two placements of one inverter, with an enable pull-down of its own
.subckt buffer IN EN OUT VDD GND
XM1 OUT EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XA IN MID VDD GND inverter
XB MID OUT VDD GND inverter
.ends
.subckt inverter A Y VDD GND
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN Y A NET GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS NET A GND GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
