v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three cross-coupled voltage doublers in series. Stage k pumps V(k-1) to V(k), with VIN as V0 and VOUT as V3.} 80 -640 0 0 0.3 0.3 {}
T {Bodies after the paper's map: NMOS of stage k on V(k+1), PMOS of stage k on V(k-2), stage-1 PMOS on GND.} 80 -610 0 0 0.3 0.3 {}
T {Stage 4 is the bias stage. It pumps VOUT to V4 for the stage-3 NMOS bodies and carries no load.} 80 -580 0 0 0.3 0.3 {}
T {The bias NMOS are 0.3 um long, so that the bias stage's two halves draw equal charge from VOUT.} 80 -490 0 0 0.3 0.3 {}
T {The load switch XSW connects VOUT to VLOAD once VOUT has risen past its release level.} 80 -520 0 0 0.3 0.3 {}
T {Load switch} 1100 520 0 0 0.4 0.4 {}
T {Each pump capacitor is the layout's 1 pF unit with m equal to the unit count, top plate c0 on the pumped node.} 80 -550 0 0 0.3 0.3 {}
T {Stage 1} 80 -440 0 0 0.4 0.4 {}
T {Stage 2} 80 -120 0 0 0.4 0.4 {}
T {Stage 3} 80 200 0 0 0.4 0.4 {}
T {Bias stage} 80 520 0 0 0.4 0.4 {}
N 220 -380 220 -330 {lab=U1}
N 140 -300 180 -300 {lab=D1}
N 220 -270 220 -220 {lab=VIN}
N 220 -300 280 -300 {lab=V2}
N 460 -380 460 -330 {lab=D1}
N 380 -300 420 -300 {lab=U1}
N 460 -270 460 -220 {lab=VIN}
N 460 -300 520 -300 {lab=V2}
N 700 -220 700 -270 {lab=U1}
N 620 -300 660 -300 {lab=D1}
N 700 -330 700 -380 {lab=V1}
N 700 -300 760 -300 {lab=GND}
N 940 -220 940 -270 {lab=D1}
N 860 -300 900 -300 {lab=U1}
N 940 -330 940 -380 {lab=V1}
N 940 -300 1000 -300 {lab=GND}
N 1140 -380 1140 -330 {lab=U1}
N 1140 -270 1140 -220 {lab=CK}
N 1300 -380 1300 -330 {lab=D1}
N 1300 -270 1300 -220 {lab=CKB}
N 220 -60 220 -10 {lab=U2}
N 140 20 180 20 {lab=D2}
N 220 50 220 100 {lab=V1}
N 220 20 280 20 {lab=VOUT}
N 460 -60 460 -10 {lab=D2}
N 380 20 420 20 {lab=U2}
N 460 50 460 100 {lab=V1}
N 460 20 520 20 {lab=VOUT}
N 700 100 700 50 {lab=U2}
N 620 20 660 20 {lab=D2}
N 700 -10 700 -60 {lab=V2}
N 700 20 760 20 {lab=VIN}
N 940 100 940 50 {lab=D2}
N 860 20 900 20 {lab=U2}
N 940 -10 940 -60 {lab=V2}
N 940 20 1000 20 {lab=VIN}
N 1140 -60 1140 -10 {lab=U2}
N 1140 50 1140 100 {lab=CK}
N 1300 -60 1300 -10 {lab=D2}
N 1300 50 1300 100 {lab=CKB}
N 220 260 220 310 {lab=U3}
N 140 340 180 340 {lab=D3}
N 220 370 220 420 {lab=V2}
N 220 340 280 340 {lab=V4}
N 460 260 460 310 {lab=D3}
N 380 340 420 340 {lab=U3}
N 460 370 460 420 {lab=V2}
N 460 340 520 340 {lab=V4}
N 700 420 700 370 {lab=U3}
N 620 340 660 340 {lab=D3}
N 700 310 700 260 {lab=VOUT}
N 700 340 760 340 {lab=V1}
N 940 420 940 370 {lab=D3}
N 860 340 900 340 {lab=U3}
N 940 310 940 260 {lab=VOUT}
N 940 340 1000 340 {lab=V1}
N 1140 260 1140 310 {lab=U3}
N 1140 370 1140 420 {lab=CK}
N 1300 260 1300 310 {lab=D3}
N 1300 370 1300 420 {lab=CKB}
N 220 580 220 630 {lab=U4}
N 140 660 180 660 {lab=D4}
N 220 690 220 740 {lab=VOUT}
N 220 660 280 660 {lab=VOUT}
N 460 580 460 630 {lab=D4}
N 380 660 420 660 {lab=U4}
N 460 690 460 740 {lab=VOUT}
N 460 660 520 660 {lab=VOUT}
N 700 740 700 690 {lab=U4}
N 620 660 660 660 {lab=D4}
N 700 630 700 580 {lab=V4}
N 700 660 760 660 {lab=V4}
N 940 740 940 690 {lab=D4}
N 860 660 900 660 {lab=U4}
N 940 630 940 580 {lab=V4}
N 940 660 1000 660 {lab=V4}
N 1140 580 1140 630 {lab=U4}
N 1140 690 1140 740 {lab=CK}
N 1300 580 1300 630 {lab=D4}
N 1300 690 1300 740 {lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MN11
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MN12
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=MP11
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MP12
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1140 -300 0 0 {name=C1U
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=C1D
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MN21
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 20 0 0 {name=MN22
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 20 0 0 {name=MP21
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=MP22
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1140 20 0 0 {name=C2U
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 20 0 0 {name=C2D
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MN31
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 340 0 0 {name=MN32
l=0.13u
w=30u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 340 0 0 {name=MP31
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 340 0 0 {name=MP32
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1140 340 0 0 {name=C3U
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 340 0 0 {name=C3D
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MN41
l=0.3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 660 0 0 {name=MN42
l=0.3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 660 0 0 {name=MP41
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 660 0 0 {name=MP42
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1140 660 0 0 {name=C4U
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=C4D
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 220 -380 0 0 {name=l1 sig_type=std_logic lab=U1}
C {lab_pin.sym} 140 -300 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -220 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -300 2 0 {name=l4 sig_type=std_logic lab=V2}
C {lab_pin.sym} 460 -380 0 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=U1}
C {lab_pin.sym} 460 -220 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 -300 2 0 {name=l8 sig_type=std_logic lab=V2}
C {lab_pin.sym} 700 -220 0 0 {name=l9 sig_type=std_logic lab=U1}
C {lab_pin.sym} 620 -300 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 700 -380 0 0 {name=l11 sig_type=std_logic lab=V1}
C {lab_pin.sym} 760 -300 2 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 940 -220 0 0 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 -300 0 0 {name=l14 sig_type=std_logic lab=U1}
C {lab_pin.sym} 940 -380 0 0 {name=l15 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1000 -300 2 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 -380 0 0 {name=l17 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1140 -220 0 0 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 -380 0 0 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1300 -220 0 0 {name=l20 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 -60 0 0 {name=l21 sig_type=std_logic lab=U2}
C {lab_pin.sym} 140 20 0 0 {name=l22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 100 0 0 {name=l23 sig_type=std_logic lab=V1}
C {lab_pin.sym} 280 20 2 0 {name=l24 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 460 -60 0 0 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 20 0 0 {name=l26 sig_type=std_logic lab=U2}
C {lab_pin.sym} 460 100 0 0 {name=l27 sig_type=std_logic lab=V1}
C {lab_pin.sym} 520 20 2 0 {name=l28 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 700 100 0 0 {name=l29 sig_type=std_logic lab=U2}
C {lab_pin.sym} 620 20 0 0 {name=l30 sig_type=std_logic lab=D2}
C {lab_pin.sym} 700 -60 0 0 {name=l31 sig_type=std_logic lab=V2}
C {lab_pin.sym} 760 20 2 0 {name=l32 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 940 100 0 0 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 860 20 0 0 {name=l34 sig_type=std_logic lab=U2}
C {lab_pin.sym} 940 -60 0 0 {name=l35 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1000 20 2 0 {name=l36 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1140 -60 0 0 {name=l37 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1140 100 0 0 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 -60 0 0 {name=l39 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1300 100 0 0 {name=l40 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 260 0 0 {name=l41 sig_type=std_logic lab=U3}
C {lab_pin.sym} 140 340 0 0 {name=l42 sig_type=std_logic lab=D3}
C {lab_pin.sym} 220 420 0 0 {name=l43 sig_type=std_logic lab=V2}
C {lab_pin.sym} 280 340 2 0 {name=l44 sig_type=std_logic lab=V4}
C {lab_pin.sym} 460 260 0 0 {name=l45 sig_type=std_logic lab=D3}
C {lab_pin.sym} 380 340 0 0 {name=l46 sig_type=std_logic lab=U3}
C {lab_pin.sym} 460 420 0 0 {name=l47 sig_type=std_logic lab=V2}
C {lab_pin.sym} 520 340 2 0 {name=l48 sig_type=std_logic lab=V4}
C {lab_pin.sym} 700 420 0 0 {name=l49 sig_type=std_logic lab=U3}
C {lab_pin.sym} 620 340 0 0 {name=l50 sig_type=std_logic lab=D3}
C {lab_pin.sym} 700 260 0 0 {name=l51 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 760 340 2 0 {name=l52 sig_type=std_logic lab=V1}
C {lab_pin.sym} 940 420 0 0 {name=l53 sig_type=std_logic lab=D3}
C {lab_pin.sym} 860 340 0 0 {name=l54 sig_type=std_logic lab=U3}
C {lab_pin.sym} 940 260 0 0 {name=l55 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1000 340 2 0 {name=l56 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1140 260 0 0 {name=l57 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1140 420 0 0 {name=l58 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 260 0 0 {name=l59 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1300 420 0 0 {name=l60 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 580 0 0 {name=l61 sig_type=std_logic lab=U4}
C {lab_pin.sym} 140 660 0 0 {name=l62 sig_type=std_logic lab=D4}
C {lab_pin.sym} 220 740 0 0 {name=l63 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 660 2 0 {name=l64 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 460 580 0 0 {name=l65 sig_type=std_logic lab=D4}
C {lab_pin.sym} 380 660 0 0 {name=l66 sig_type=std_logic lab=U4}
C {lab_pin.sym} 460 740 0 0 {name=l67 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 660 2 0 {name=l68 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 700 740 0 0 {name=l69 sig_type=std_logic lab=U4}
C {lab_pin.sym} 620 660 0 0 {name=l70 sig_type=std_logic lab=D4}
C {lab_pin.sym} 700 580 0 0 {name=l71 sig_type=std_logic lab=V4}
C {lab_pin.sym} 760 660 2 0 {name=l72 sig_type=std_logic lab=V4}
C {lab_pin.sym} 940 740 0 0 {name=l73 sig_type=std_logic lab=D4}
C {lab_pin.sym} 860 660 0 0 {name=l74 sig_type=std_logic lab=U4}
C {lab_pin.sym} 940 580 0 0 {name=l75 sig_type=std_logic lab=V4}
C {lab_pin.sym} 1000 660 2 0 {name=l76 sig_type=std_logic lab=V4}
C {lab_pin.sym} 1140 580 0 0 {name=l77 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1140 740 0 0 {name=l78 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 580 0 0 {name=l79 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1300 740 0 0 {name=l80 sig_type=std_logic lab=CKB}
C {iopin.sym} 1560 -300 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {iopin.sym} 1560 -260 0 0 {name=p2 lab=CK sim_pinnumber=2}
C {iopin.sym} 1560 -220 0 0 {name=p3 lab=CKB sim_pinnumber=3}
C {iopin.sym} 1560 -180 0 0 {name=p4 lab=VOUT sim_pinnumber=4}
C {iopin.sym} 1560 -140 0 0 {name=p5 lab=GND sim_pinnumber=5}
C {iopin.sym} 1560 -100 0 0 {name=p6 lab=V1 sim_pinnumber=6}
C {iopin.sym} 1560 -60 0 0 {name=p7 lab=V2 sim_pinnumber=7}
C {iopin.sym} 1560 -20 0 0 {name=p8 lab=V4 sim_pinnumber=8}
C {iopin.sym} 1560 20 0 0 {name=p9 lab=U1 sim_pinnumber=9}
C {iopin.sym} 1560 60 0 0 {name=p10 lab=D1 sim_pinnumber=10}
C {iopin.sym} 1560 100 0 0 {name=p11 lab=U2 sim_pinnumber=11}
C {iopin.sym} 1560 140 0 0 {name=p12 lab=D2 sim_pinnumber=12}
C {iopin.sym} 1560 180 0 0 {name=p13 lab=U3 sim_pinnumber=13}
C {iopin.sym} 1560 220 0 0 {name=p14 lab=D3 sim_pinnumber=14}
C {iopin.sym} 1560 260 0 0 {name=p15 lab=U4 sim_pinnumber=15}
C {iopin.sym} 1560 300 0 0 {name=p16 lab=D4 sim_pinnumber=16}
C {load_switch.sym} 1200 660 0 0 {name=XSW}
N 1060 660 1100 660 {lab=VOUT}
C {lab_pin.sym} 1060 660 0 0 {name=l81 sig_type=std_logic lab=VOUT}
N 1060 700 1100 700 {lab=GND}
C {lab_pin.sym} 1060 700 0 0 {name=l82 sig_type=std_logic lab=GND}
N 1300 660 1340 660 {lab=VLOAD}
C {lab_pin.sym} 1340 660 2 0 {name=l83 sig_type=std_logic lab=VLOAD}
C {iopin.sym} 1560 340 0 0 {name=p17 lab=VLOAD sim_pinnumber=17}
