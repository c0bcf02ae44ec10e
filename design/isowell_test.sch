v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both devices share the body net B in one isolated well.} 120 -400 0 0 0.3 0.3 {}
T {ISO is the well's n-ring and GND the substrate and guard ring. Neither connects to a device.} 120 -370 0 0 0.3 0.3 {}
N 220 -280 220 -230 {lab=D1}
N 120 -200 180 -200 {lab=G1}
N 220 -170 220 -120 {lab=S1}
N 520 -280 520 -230 {lab=D2}
N 420 -200 480 -200 {lab=G2}
N 520 -170 520 -120 {lab=S2}
N 220 -200 300 -200 {lab=B}
N 300 -200 300 -60 {lab=B}
N 300 -60 600 -60 {lab=B}
N 520 -200 600 -200 {lab=B}
N 600 -200 600 -60 {lab=B}
N 600 -60 660 -60 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 220 -280 3 0 {name=p1 lab=D1 sim_pinnumber=1}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=G1 sim_pinnumber=2}
C {iopin.sym} 220 -120 1 0 {name=p3 lab=S1 sim_pinnumber=3}
C {iopin.sym} 520 -280 3 0 {name=p4 lab=D2 sim_pinnumber=4}
C {ipin.sym} 420 -200 0 0 {name=p5 lab=G2 sim_pinnumber=5}
C {iopin.sym} 520 -120 1 0 {name=p6 lab=S2 sim_pinnumber=6}
C {iopin.sym} 660 -60 0 0 {name=p7 lab=B sim_pinnumber=7}
C {iopin.sym} 120 0 0 0 {name=p8 lab=ISO sim_pinnumber=8}
C {iopin.sym} 120 40 0 0 {name=p9 lab=GND sim_pinnumber=9}
