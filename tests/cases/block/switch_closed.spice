* The load switch with its pass device's gate on GND, netlisted by xschem from design/load_switch.sch with
* tests/faults/switch_closed.patch applied. Its first n-well row's ring lines up with a gate of the next row.
.subckt load_switch VOUT VLOAD GND
*.PININFO VOUT:B VLOAD:B GND:B
XMPREF PG PG VOUT VOUT sg13_lv_pmos w=0.8u l=10u ng=1 m=1
XMNREF PG NM GND GND sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XMRA1 RA1 GND VOUT VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA2 RA2 GND RA1 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA3 RA3 GND RA2 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA4 RA4 GND RA3 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA5 RA5 GND RA4 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA6 RA6 GND RA5 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRA7 R1 GND RA6 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRB1 RB1 NN R1 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMRB2 RS NN RB1 VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMPK NN PG RS VOUT sg13_lv_pmos w=0.96u l=10u ng=1 m=1
XMNA NN NN NM GND sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XMNB NM NM GND GND sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XMSTART VOUT GND NN GND sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMS1 T PG VOUT VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMS2 K2 PG VOUT VOUT sg13_lv_pmos w=0.6u l=10u ng=1 m=1
XMS2SW T X K2 VOUT sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMD1 ST ST T VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMD2 ST ST GND GND sg13_lv_nmos w=0.3u l=5u ng=1 m=1
XMPM Y PG VOUT VOUT sg13_lv_pmos w=2.4u l=10u ng=1 m=1
XMPT X T Y VOUT sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMNJ X NM GND GND sg13_lv_nmos w=0.3u l=10u ng=1 m=1
XMNH X NM Z GND sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XMNHSW Z GATE GND GND sg13_lv_nmos w=0.3u l=5u ng=1 m=1
XMPI GATE X VOUT VOUT sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
XMNI GATE X IL GND sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMNIL IL NM GND GND sg13_lv_nmos w=0.3u l=10u ng=1 m=1
XMPASS VLOAD GND VOUT VOUT sg13_lv_pmos w=4u l=0.5u ng=4 m=1
.ends
