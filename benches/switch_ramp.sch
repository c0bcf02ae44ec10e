v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load_switch alone, VOUT ramped from 0 V to 1.6 V and back, the 1 uA NMOS mirror on VLOAD.} 80 -260 0 0 0.3 0.3 {}
T {The ramp takes rise steps of tstep each way. obelo.measure prints both levels, the currents and the drop.} 80 -230 0 0 0.3 0.3 {}
C {lab_pin.sym} 80 -30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 80 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 80 0 0 0 {name=Vout value="pwl(0 0 \{rise*tstep\} \{top\} \{(rise+hold)*tstep\} \{top\} \{(2*rise+hold)*tstep\} 0)"}
C {load_switch.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 40 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 0 2 0 {name=l5 sig_type=std_logic lab=vload}
C {lab_pin.sym} 700 -30 0 0 {name=l6 sig_type=std_logic lab=vload}
C {lab_pin.sym} 700 30 0 0 {name=l7 sig_type=std_logic lab=sink}
C {ammeter.sym} 700 0 0 0 {name=Vsense }
C {lab_pin.sym} 820 70 0 0 {name=l8 sig_type=std_logic lab=sink}
C {lab_pin.sym} 780 100 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 130 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 820 100 2 0 {name=l11 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=XMout
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 100 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 130 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 980 100 2 0 {name=l15 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=XMref
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 70 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 1060 130 0 0 {name=l17 sig_type=std_logic lab=gate}
C {isource.sym} 1060 100 0 0 {name=Iref value=0.92u}
C {code_shown.sym} 80 260 0 0 {name=run only_toplevel=false value=".param tstep=1u rise=10000 hold=500 top=1.6
.tran \{tstep\} \{(2*rise+hold)*tstep\}
.control
save v(vout) v(vload) i(vout) i(vsense)
set filetype=binary
run
write bench.raw
.endc"}
