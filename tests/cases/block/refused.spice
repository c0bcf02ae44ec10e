* blocks that obelo.block refuses to draw
.subckt two_bodies IN OUT VDD VDD2 GND
XMP1 OUT IN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMP2 OUT IN VDD2 VDD2 sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends
.subckt off_guard IN OUT VSS GND
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt lonely_port IN OUT SPARE GND
XMN OUT IN GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
