v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MC is a MOS capacitor of 1,600 um2 of gate: G is its gate, and K its source, drain, body and n-ring.} 120 -440 0 0 0.3 0.3 {}
T {CM is four 1 pF MIM units drawn over MC on nets of their own. GND is the substrate, guard ring and dummy ring.} 120 -410 0 0 0.3 0.3 {}
N 120 -200 180 -200 {lab=G}
N 220 -230 220 -280 {lab=K}
N 220 -280 320 -280 {lab=K}
N 220 -170 220 -120 {lab=K}
N 220 -120 320 -120 {lab=K}
N 220 -200 320 -200 {lab=K}
N 320 -280 320 -120 {lab=K}
N 320 -200 380 -200 {lab=K}
N 620 -300 620 -230 {lab=MT}
N 620 -170 620 -100 {lab=MB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MC
l=10u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 620 -200 0 0 {name=CM
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=4
spiceprefix=X
}
C {ipin.sym} 120 -200 0 0 {name=p1 lab=G sim_pinnumber=1}
C {iopin.sym} 380 -200 0 0 {name=p2 lab=K sim_pinnumber=2}
C {iopin.sym} 620 -300 3 0 {name=p3 lab=MT sim_pinnumber=3}
C {iopin.sym} 620 -100 1 0 {name=p4 lab=MB sim_pinnumber=4}
C {iopin.sym} 120 40 0 0 {name=p5 lab=GND sim_pinnumber=5}
