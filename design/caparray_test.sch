v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 and C2 are each 8 units of 18.2 x 18.2 um, 0.4998 pF a unit and 3.998 pF in all by the model.} 120 -440 0 0 0.3 0.3 {}
T {DUMMY is the array's dummy ring and GND the substrate. Neither connects to a capacitor.} 120 -410 0 0 0.3 0.3 {}
N 220 -300 220 -230 {lab=TOP1}
N 220 -170 220 -100 {lab=BOT1}
N 520 -300 520 -230 {lab=TOP2}
N 520 -170 520 -100 {lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 220 -200 0 0 {name=C1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=C2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=8
spiceprefix=X
}
C {iopin.sym} 220 -300 3 0 {name=p1 lab=TOP1 sim_pinnumber=1}
C {iopin.sym} 220 -100 1 0 {name=p2 lab=BOT1 sim_pinnumber=2}
C {iopin.sym} 520 -300 3 0 {name=p3 lab=TOP2 sim_pinnumber=3}
C {iopin.sym} 520 -100 1 0 {name=p4 lab=BOT2 sim_pinnumber=4}
C {iopin.sym} 120 0 0 0 {name=p5 lab=DUMMY sim_pinnumber=5}
C {iopin.sym} 120 40 0 0 {name=p6 lab=GND sim_pinnumber=6}
