v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each pair's gates are crossed to the other device's drain.} 80 -460 0 0 0.3 0.3 {}
T {The NMOS pair shares the body BN in one isolated well whose n-ring is ISO.} 80 -430 0 0 0.3 0.3 {}
T {The PMOS pair shares the body BP in one n-well. GND is the substrate and both guard rings.} 80 -400 0 0 0.3 0.3 {}
N 220 -280 220 -230 {lab=UN}
N 140 -200 180 -200 {lab=DN}
N 220 -170 220 -120 {lab=SN}
N 220 -200 280 -200 {lab=BN}
N 460 -280 460 -230 {lab=DN}
N 380 -200 420 -200 {lab=UN}
N 460 -170 460 -120 {lab=SN}
N 460 -200 520 -200 {lab=BN}
N 700 -120 700 -170 {lab=UP}
N 620 -200 660 -200 {lab=DP}
N 700 -230 700 -280 {lab=SP}
N 700 -200 760 -200 {lab=BP}
N 940 -120 940 -170 {lab=DP}
N 860 -200 900 -200 {lab=UP}
N 940 -230 940 -280 {lab=SP}
N 940 -200 1000 -200 {lab=BP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN1
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=MN2
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=MP1
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MP2
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -200 0 0 {name=l1 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -200 0 0 {name=l2 sig_type=std_logic lab=UN}
C {lab_pin.sym} 460 -280 0 0 {name=l3 sig_type=std_logic lab=DN}
C {lab_pin.sym} 460 -120 0 0 {name=l4 sig_type=std_logic lab=SN}
C {lab_pin.sym} 520 -200 2 0 {name=l5 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 -200 0 0 {name=l6 sig_type=std_logic lab=DP}
C {lab_pin.sym} 860 -200 0 0 {name=l7 sig_type=std_logic lab=UP}
C {lab_pin.sym} 940 -120 0 0 {name=l8 sig_type=std_logic lab=DP}
C {lab_pin.sym} 940 -280 0 0 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1000 -200 2 0 {name=l10 sig_type=std_logic lab=BP}
C {iopin.sym} 220 -280 3 0 {name=p1 lab=UN sim_pinnumber=1}
C {iopin.sym} 80 -120 0 0 {name=p2 lab=DN sim_pinnumber=2}
C {iopin.sym} 220 -120 1 0 {name=p3 lab=SN sim_pinnumber=3}
C {iopin.sym} 280 -200 0 0 {name=p4 lab=BN sim_pinnumber=4}
C {iopin.sym} 80 -80 0 0 {name=p5 lab=ISO sim_pinnumber=5}
C {iopin.sym} 700 -120 1 0 {name=p6 lab=UP sim_pinnumber=6}
C {iopin.sym} 580 -120 0 0 {name=p7 lab=DP sim_pinnumber=7}
C {iopin.sym} 700 -280 3 0 {name=p8 lab=SP sim_pinnumber=8}
C {iopin.sym} 760 -200 0 0 {name=p9 lab=BP sim_pinnumber=9}
C {iopin.sym} 80 -40 0 0 {name=p10 lab=GND sim_pinnumber=10}
