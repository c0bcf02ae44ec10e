v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load switch with undervoltage release, powered from VOUT alone.} 0 -760 0 0 0.3 0.3 {}
T {The pass device MPASS connects VOUT to VLOAD once VOUT passes the release level, and lets go below the drop-out level.} 0 -730 0 0 0.3 0.3 {}
T {PMOS bodies are on VOUT, in one n-well. NMOS bodies are on GND, in the substrate.} 0 -700 0 0 0.3 0.3 {}
T {Reference: MPREF, MPK and the resistor chains set a current of a few nA, mirrored from PG and NM.} 0 -620 0 0 0.3 0.3 {}
T {Sense: MS1 and MS2 feed T, which MD1 and MD2 clamp. MS2 is cut off once X is high, which lowers the drop-out level.} 0 20 0 0 0.3 0.3 {}
T {Decision: MPT turns on once VOUT exceeds T by a PMOS threshold and, through the mirror MPM, pulls X up against MNJ and MNH.} 1000 20 0 0 0.3 0.3 {}
T {Output: the inverter trips high on X, so that X drifting halfway at low VOUT cannot release the load.} 1000 440 0 0 0.3 0.3 {}
T {MNIL starves its pull-down to the reference current, so that it draws little while X passes through.} 1000 470 0 0 0.3 0.3 {}
N 120 -580 120 -530 {lab=VOUT}
N 40 -500 80 -500 {lab=PG}
N 120 -470 120 -420 {lab=PG}
N 120 -500 180 -500 {lab=VOUT}
N 120 -360 120 -310 {lab=PG}
N 40 -280 80 -280 {lab=NM}
N 120 -250 120 -200 {lab=GND}
N 120 -280 180 -280 {lab=GND}
N 340 -580 340 -530 {lab=VOUT}
N 260 -500 300 -500 {lab=GND}
N 340 -470 340 -420 {lab=RA1}
N 340 -500 400 -500 {lab=VOUT}
N 540 -580 540 -530 {lab=RA1}
N 460 -500 500 -500 {lab=GND}
N 540 -470 540 -420 {lab=RA2}
N 540 -500 600 -500 {lab=VOUT}
N 740 -580 740 -530 {lab=RA2}
N 660 -500 700 -500 {lab=GND}
N 740 -470 740 -420 {lab=RA3}
N 740 -500 800 -500 {lab=VOUT}
N 940 -580 940 -530 {lab=RA3}
N 860 -500 900 -500 {lab=GND}
N 940 -470 940 -420 {lab=RA4}
N 940 -500 1000 -500 {lab=VOUT}
N 1140 -580 1140 -530 {lab=RA4}
N 1060 -500 1100 -500 {lab=GND}
N 1140 -470 1140 -420 {lab=RA5}
N 1140 -500 1200 -500 {lab=VOUT}
N 1340 -580 1340 -530 {lab=RA5}
N 1260 -500 1300 -500 {lab=GND}
N 1340 -470 1340 -420 {lab=RA6}
N 1340 -500 1400 -500 {lab=VOUT}
N 1540 -580 1540 -530 {lab=RA6}
N 1460 -500 1500 -500 {lab=GND}
N 1540 -470 1540 -420 {lab=R1}
N 1540 -500 1600 -500 {lab=VOUT}
N 340 -360 340 -310 {lab=R1}
N 260 -280 300 -280 {lab=NN}
N 340 -250 340 -200 {lab=RB1}
N 340 -280 400 -280 {lab=VOUT}
N 540 -360 540 -310 {lab=RB1}
N 460 -280 500 -280 {lab=NN}
N 540 -250 540 -200 {lab=RS}
N 540 -280 600 -280 {lab=VOUT}
N 740 -360 740 -310 {lab=RS}
N 660 -280 700 -280 {lab=PG}
N 740 -250 740 -200 {lab=NN}
N 740 -280 800 -280 {lab=VOUT}
N 940 -360 940 -310 {lab=NN}
N 860 -280 900 -280 {lab=NN}
N 940 -250 940 -200 {lab=NM}
N 940 -280 1000 -280 {lab=GND}
N 1140 -360 1140 -310 {lab=NM}
N 1060 -280 1100 -280 {lab=NM}
N 1140 -250 1140 -200 {lab=GND}
N 1140 -280 1200 -280 {lab=GND}
N 1340 -360 1340 -310 {lab=VOUT}
N 1260 -280 1300 -280 {lab=GND}
N 1340 -250 1340 -200 {lab=NN}
N 1340 -280 1400 -280 {lab=GND}
N 120 60 120 110 {lab=VOUT}
N 40 140 80 140 {lab=PG}
N 120 170 120 220 {lab=T}
N 120 140 180 140 {lab=VOUT}
N 320 60 320 110 {lab=VOUT}
N 240 140 280 140 {lab=PG}
N 320 170 320 220 {lab=K2}
N 320 140 380 140 {lab=VOUT}
N 520 60 520 110 {lab=K2}
N 440 140 480 140 {lab=X}
N 520 170 520 220 {lab=T}
N 520 140 580 140 {lab=VOUT}
N 720 60 720 110 {lab=T}
N 640 140 680 140 {lab=ST}
N 720 170 720 220 {lab=ST}
N 720 140 780 140 {lab=VOUT}
N 720 280 720 330 {lab=ST}
N 640 360 680 360 {lab=ST}
N 720 390 720 440 {lab=GND}
N 720 360 780 360 {lab=GND}
N 1120 60 1120 110 {lab=VOUT}
N 1040 140 1080 140 {lab=PG}
N 1120 170 1120 220 {lab=Y}
N 1120 140 1180 140 {lab=VOUT}
N 1320 60 1320 110 {lab=Y}
N 1240 140 1280 140 {lab=T}
N 1320 170 1320 220 {lab=X}
N 1320 140 1380 140 {lab=VOUT}
N 1120 280 1120 330 {lab=X}
N 1040 360 1080 360 {lab=NM}
N 1120 390 1120 440 {lab=GND}
N 1120 360 1180 360 {lab=GND}
N 1320 280 1320 330 {lab=X}
N 1240 360 1280 360 {lab=NM}
N 1320 390 1320 440 {lab=Z}
N 1320 360 1380 360 {lab=GND}
N 1520 280 1520 330 {lab=Z}
N 1440 360 1480 360 {lab=GATE}
N 1520 390 1520 440 {lab=GND}
N 1520 360 1580 360 {lab=GND}
N 1120 480 1120 530 {lab=VOUT}
N 1040 560 1080 560 {lab=X}
N 1120 590 1120 640 {lab=GATE}
N 1120 560 1180 560 {lab=VOUT}
N 1120 700 1120 750 {lab=GATE}
N 1040 780 1080 780 {lab=X}
N 1120 810 1120 860 {lab=IL}
N 1120 780 1180 780 {lab=GND}
N 1320 700 1320 750 {lab=IL}
N 1240 780 1280 780 {lab=NM}
N 1320 810 1320 860 {lab=GND}
N 1320 780 1380 780 {lab=GND}
N 1420 480 1420 530 {lab=VOUT}
N 1340 560 1380 560 {lab=GATE}
N 1420 590 1420 640 {lab=VLOAD}
N 1420 560 1480 560 {lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPREF
l=10u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -580 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 40 -500 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 -420 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 -500 2 0 {name=l4 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=MNREF
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -360 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 40 -280 0 0 {name=l6 sig_type=std_logic lab=NM}
C {lab_pin.sym} 120 -200 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 180 -280 2 0 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 0 {name=MRA1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -580 0 0 {name=l9 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 -500 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 -420 0 0 {name=l11 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 400 -500 2 0 {name=l12 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=MRA2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -580 0 0 {name=l13 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 460 -500 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 540 -420 0 0 {name=l15 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 600 -500 2 0 {name=l16 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=MRA3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -580 0 0 {name=l17 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 660 -500 0 0 {name=l18 sig_type=std_logic lab=GND}
C {lab_pin.sym} 740 -420 0 0 {name=l19 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 800 -500 2 0 {name=l20 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=MRA4
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -580 0 0 {name=l21 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 860 -500 0 0 {name=l22 sig_type=std_logic lab=GND}
C {lab_pin.sym} 940 -420 0 0 {name=l23 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 1000 -500 2 0 {name=l24 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 0 {name=MRA5
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -580 0 0 {name=l25 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 1060 -500 0 0 {name=l26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 -420 0 0 {name=l27 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 1200 -500 2 0 {name=l28 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -500 0 0 {name=MRA6
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -580 0 0 {name=l29 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 1260 -500 0 0 {name=l30 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1340 -420 0 0 {name=l31 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 1400 -500 2 0 {name=l32 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -500 0 0 {name=MRA7
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -580 0 0 {name=l33 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 1460 -500 0 0 {name=l34 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1540 -420 0 0 {name=l35 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1600 -500 2 0 {name=l36 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -280 0 0 {name=MRB1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -360 0 0 {name=l37 sig_type=std_logic lab=R1}
C {lab_pin.sym} 260 -280 0 0 {name=l38 sig_type=std_logic lab=NN}
C {lab_pin.sym} 340 -200 0 0 {name=l39 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 400 -280 2 0 {name=l40 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -280 0 0 {name=MRB2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -360 0 0 {name=l41 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 460 -280 0 0 {name=l42 sig_type=std_logic lab=NN}
C {lab_pin.sym} 540 -200 0 0 {name=l43 sig_type=std_logic lab=RS}
C {lab_pin.sym} 600 -280 2 0 {name=l44 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -280 0 0 {name=MPK
l=10u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -360 0 0 {name=l45 sig_type=std_logic lab=RS}
C {lab_pin.sym} 660 -280 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 -200 0 0 {name=l47 sig_type=std_logic lab=NN}
C {lab_pin.sym} 800 -280 2 0 {name=l48 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -280 0 0 {name=MNA
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -360 0 0 {name=l49 sig_type=std_logic lab=NN}
C {lab_pin.sym} 860 -280 0 0 {name=l50 sig_type=std_logic lab=NN}
C {lab_pin.sym} 940 -200 0 0 {name=l51 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1000 -280 2 0 {name=l52 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -280 0 0 {name=MNB
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -360 0 0 {name=l53 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1060 -280 0 0 {name=l54 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1140 -200 0 0 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1200 -280 2 0 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -280 0 0 {name=MSTART
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -360 0 0 {name=l57 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1260 -280 0 0 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1340 -200 0 0 {name=l59 sig_type=std_logic lab=NN}
C {lab_pin.sym} 1400 -280 2 0 {name=l60 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=MS1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 60 0 0 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 40 140 0 0 {name=l62 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 220 0 0 {name=l63 sig_type=std_logic lab=T}
C {lab_pin.sym} 180 140 2 0 {name=l64 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MS2
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 60 0 0 {name=l65 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 240 140 0 0 {name=l66 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 220 0 0 {name=l67 sig_type=std_logic lab=K2}
C {lab_pin.sym} 380 140 2 0 {name=l68 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 140 0 0 {name=MS2SW
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 60 0 0 {name=l69 sig_type=std_logic lab=K2}
C {lab_pin.sym} 440 140 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 220 0 0 {name=l71 sig_type=std_logic lab=T}
C {lab_pin.sym} 580 140 2 0 {name=l72 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=MD1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 60 0 0 {name=l73 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 140 0 0 {name=l74 sig_type=std_logic lab=ST}
C {lab_pin.sym} 720 220 0 0 {name=l75 sig_type=std_logic lab=ST}
C {lab_pin.sym} 780 140 2 0 {name=l76 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MD2
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 280 0 0 {name=l77 sig_type=std_logic lab=ST}
C {lab_pin.sym} 640 360 0 0 {name=l78 sig_type=std_logic lab=ST}
C {lab_pin.sym} 720 440 0 0 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 360 2 0 {name=l80 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 140 0 0 {name=MPM
l=10u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 60 0 0 {name=l81 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 140 0 0 {name=l82 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1120 220 0 0 {name=l83 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 140 2 0 {name=l84 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=MPT
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 60 0 0 {name=l85 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1240 140 0 0 {name=l86 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 220 0 0 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 140 2 0 {name=l88 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MNJ
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 280 0 0 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1040 360 0 0 {name=l90 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1120 440 0 0 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 360 2 0 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MNH
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 280 0 0 {name=l93 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 360 0 0 {name=l94 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1320 440 0 0 {name=l95 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1380 360 2 0 {name=l96 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNHSW
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 280 0 0 {name=l97 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1440 360 0 0 {name=l98 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1520 440 0 0 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1580 360 2 0 {name=l100 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=MPI
l=0.5u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 480 0 0 {name=l101 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 560 0 0 {name=l102 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 640 0 0 {name=l103 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1180 560 2 0 {name=l104 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MNI
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 700 0 0 {name=l105 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1040 780 0 0 {name=l106 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 860 0 0 {name=l107 sig_type=std_logic lab=IL}
C {lab_pin.sym} 1180 780 2 0 {name=l108 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MNIL
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 700 0 0 {name=l109 sig_type=std_logic lab=IL}
C {lab_pin.sym} 1240 780 0 0 {name=l110 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1320 860 0 0 {name=l111 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1380 780 2 0 {name=l112 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 560 0 0 {name=MPASS
l=0.5u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 480 0 0 {name=l113 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1340 560 0 0 {name=l114 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 640 0 0 {name=l115 sig_type=std_logic lab=VLOAD}
C {lab_pin.sym} 1480 560 2 0 {name=l116 sig_type=std_logic lab=VOUT}
C {iopin.sym} 1800 -500 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {iopin.sym} 1800 -460 0 0 {name=p2 lab=VLOAD sim_pinnumber=2}
C {iopin.sym} 1800 -420 0 0 {name=p3 lab=GND sim_pinnumber=3}
