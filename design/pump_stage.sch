v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One cross-coupled voltage doubler. The pumped nodes U and D swing between IN and IN plus the clock amplitude.} 80 -500 0 0 0.3 0.3 {}
T {The NMOS pair shares the body BN in one isolated well whose n-ring is ISO. The PMOS pair shares the body BP in one n-well.} 80 -470 0 0 0.3 0.3 {}
T {Each pump capacitor is drawn as the layout's unit with m equal to the unit count. Its top plate c0 is on the pumped node.} 80 -440 0 0 0.3 0.3 {}
N 220 -280 220 -230 {lab=U}
N 140 -200 180 -200 {lab=D}
N 220 -170 220 -120 {lab=IN}
N 220 -200 280 -200 {lab=BN}
N 460 -280 460 -230 {lab=D}
N 380 -200 420 -200 {lab=U}
N 460 -170 460 -120 {lab=IN}
N 460 -200 520 -200 {lab=BN}
N 700 -120 700 -170 {lab=U}
N 620 -200 660 -200 {lab=D}
N 700 -230 700 -280 {lab=OUT}
N 700 -200 760 -200 {lab=BP}
N 940 -120 940 -170 {lab=D}
N 860 -200 900 -200 {lab=U}
N 940 -230 940 -280 {lab=OUT}
N 940 -200 1000 -200 {lab=BP}
N 1140 -280 1140 -230 {lab=U}
N 1140 -170 1140 -120 {lab=CK}
N 1300 -280 1300 -230 {lab=D}
N 1300 -170 1300 -120 {lab=CKB}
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
C {sg13g2_pr/cap_cmim.sym} 1140 -200 0 0 {name=C1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=U}
C {lab_pin.sym} 140 -200 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 -280 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 -200 0 0 {name=l4 sig_type=std_logic lab=U}
C {lab_pin.sym} 460 -120 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -200 2 0 {name=l6 sig_type=std_logic lab=BN}
C {lab_pin.sym} 700 -120 0 0 {name=l7 sig_type=std_logic lab=U}
C {lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=D}
C {lab_pin.sym} 940 -120 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 860 -200 0 0 {name=l10 sig_type=std_logic lab=U}
C {lab_pin.sym} 940 -280 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 -200 2 0 {name=l12 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1140 -280 0 0 {name=l13 sig_type=std_logic lab=U}
C {lab_pin.sym} 1300 -280 0 0 {name=l14 sig_type=std_logic lab=D}
C {iopin.sym} 220 -120 1 0 {name=p1 lab=IN sim_pinnumber=1}
C {iopin.sym} 700 -280 3 0 {name=p2 lab=OUT sim_pinnumber=2}
C {iopin.sym} 1140 -120 1 0 {name=p3 lab=CK sim_pinnumber=3}
C {iopin.sym} 1300 -120 1 0 {name=p4 lab=CKB sim_pinnumber=4}
C {iopin.sym} 280 -200 0 0 {name=p5 lab=BN sim_pinnumber=5}
C {iopin.sym} 760 -200 0 0 {name=p6 lab=BP sim_pinnumber=6}
C {iopin.sym} 80 -80 0 0 {name=p7 lab=ISO sim_pinnumber=7}
C {iopin.sym} 80 -40 0 0 {name=p8 lab=GND sim_pinnumber=8}
