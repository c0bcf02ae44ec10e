* blocks of a few devices, drawn by obelo.block
.subckt tiny IN EN OUT VDD GND
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMN OUT IN GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMR1 MID EN OUT GND sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMR2 GND EN MID GND sg13_lv_nmos w=0.3u l=1u ng=1 m=1
.ends
.subckt narrow IN OUT VDD GND
XMP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
.ends
