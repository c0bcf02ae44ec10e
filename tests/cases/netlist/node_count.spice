* an inverter placed with one node short
.subckt short A Y VDD GND
XS A Y VDD inverter
.ends
.subckt inverter A Y VDD GND
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
