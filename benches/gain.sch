v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump_fbb and pump_twin, each VOUT held at 0.9 V by its own source, each with its well bipolars at NPN beta 20.} 80 -290 0 0 0.3 0.3 {}
T {Both start with their stage outputs near the held state and each U at its stage input and D at its output.} 80 -260 0 0 0.3 0.3 {}
T {obelo.measure prints the mean current into Vfbb over that into Vtwin over the last 50 cycles,} 80 -230 0 0 0.3 0.3 {}
T {and the largest forward bias of any junction of pump_fbb over those cycles.} 80 -200 0 0 0.3 0.3 {}
C {lab_pin.sym} 80 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} 80 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 80 0 0 0 {name=Vin value=\{vdd\}}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vck value="pulse(0 \{vdd\} \{delay\} \{edge\} \{edge\} \{period/2-edge\} \{period\})"}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 320 0 0 0 {name=Vckb value="pulse(\{vdd\} 0 \{delay\} \{edge\} \{edge\} \{period/2-edge\} \{period\})"}
C {lab_pin.sym} 600 -40 0 0 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 600 -20 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 600 20 0 0 {name=l10 sig_type=std_logic lab=vout}
C {lab_pin.sym} 600 40 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 -40 2 0 {name=l12 sig_type=std_logic lab=v1}
C {lab_pin.sym} 800 -20 2 0 {name=l13 sig_type=std_logic lab=v2}
C {lab_pin.sym} 800 0 2 0 {name=l14 sig_type=std_logic lab=v4}
C {lab_pin.sym} 800 20 2 0 {name=l15 sig_type=std_logic lab=u1}
C {lab_pin.sym} 800 40 2 0 {name=l16 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 60 2 0 {name=l17 sig_type=std_logic lab=u2}
C {lab_pin.sym} 800 80 2 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 100 2 0 {name=l19 sig_type=std_logic lab=u3}
C {lab_pin.sym} 800 120 2 0 {name=l20 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 140 2 0 {name=l21 sig_type=std_logic lab=u4}
C {lab_pin.sym} 800 160 2 0 {name=l22 sig_type=std_logic lab=d4}
C {pump_fbb.sym} 700 -40 0 0 {name=xfbb}
C {lab_pin.sym} 600 260 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 600 280 0 0 {name=l24 sig_type=std_logic lab=ck}
C {lab_pin.sym} 600 300 0 0 {name=l25 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 600 320 0 0 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 600 340 0 0 {name=l27 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 260 2 0 {name=l28 sig_type=std_logic lab=v1}
C {lab_pin.sym} 800 280 2 0 {name=l29 sig_type=std_logic lab=v2}
C {lab_pin.sym} 800 300 2 0 {name=l30 sig_type=std_logic lab=v4}
C {lab_pin.sym} 800 320 2 0 {name=l31 sig_type=std_logic lab=u1}
C {lab_pin.sym} 800 340 2 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 360 2 0 {name=l33 sig_type=std_logic lab=u2}
C {lab_pin.sym} 800 380 2 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 400 2 0 {name=l35 sig_type=std_logic lab=u3}
C {lab_pin.sym} 800 420 2 0 {name=l36 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 440 2 0 {name=l37 sig_type=std_logic lab=u4}
C {lab_pin.sym} 800 460 2 0 {name=l38 sig_type=std_logic lab=d4}
C {pump_fbb_wells.sym} 700 260 0 0 {name=xwells_fbb beta=20}
C {lab_pin.sym} 1100 -40 0 0 {name=l39 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1100 -20 0 0 {name=l40 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 0 0 0 {name=l41 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1100 20 0 0 {name=l42 sig_type=std_logic lab=t_vout}
C {lab_pin.sym} 1100 40 0 0 {name=l43 sig_type=std_logic lab=0}
C {lab_pin.sym} 1300 -40 2 0 {name=l44 sig_type=std_logic lab=t_v1}
C {lab_pin.sym} 1300 -20 2 0 {name=l45 sig_type=std_logic lab=t_v2}
C {lab_pin.sym} 1300 0 2 0 {name=l46 sig_type=std_logic lab=t_u1}
C {lab_pin.sym} 1300 20 2 0 {name=l47 sig_type=std_logic lab=t_d1}
C {lab_pin.sym} 1300 40 2 0 {name=l48 sig_type=std_logic lab=t_u2}
C {lab_pin.sym} 1300 60 2 0 {name=l49 sig_type=std_logic lab=t_d2}
C {lab_pin.sym} 1300 80 2 0 {name=l50 sig_type=std_logic lab=t_u3}
C {lab_pin.sym} 1300 100 2 0 {name=l51 sig_type=std_logic lab=t_d3}
C {pump_twin.sym} 1200 -40 0 0 {name=xtwin}
C {lab_pin.sym} 1100 260 0 0 {name=l52 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1100 280 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 300 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1100 320 0 0 {name=l55 sig_type=std_logic lab=t_vout}
C {lab_pin.sym} 1100 340 0 0 {name=l56 sig_type=std_logic lab=0}
C {lab_pin.sym} 1300 260 2 0 {name=l57 sig_type=std_logic lab=t_v1}
C {lab_pin.sym} 1300 280 2 0 {name=l58 sig_type=std_logic lab=t_v2}
C {lab_pin.sym} 1300 300 2 0 {name=l59 sig_type=std_logic lab=t_u1}
C {lab_pin.sym} 1300 320 2 0 {name=l60 sig_type=std_logic lab=t_d1}
C {lab_pin.sym} 1300 340 2 0 {name=l61 sig_type=std_logic lab=t_u2}
C {lab_pin.sym} 1300 360 2 0 {name=l62 sig_type=std_logic lab=t_d2}
C {lab_pin.sym} 1300 380 2 0 {name=l63 sig_type=std_logic lab=t_u3}
C {lab_pin.sym} 1300 400 2 0 {name=l64 sig_type=std_logic lab=t_d3}
C {pump_twin_wells.sym} 1200 260 0 0 {name=xwells_twin beta=20}
C {lab_pin.sym} 960 -30 0 0 {name=l65 sig_type=std_logic lab=vout}
C {lab_pin.sym} 960 30 0 0 {name=l66 sig_type=std_logic lab=0}
C {vsource.sym} 960 0 0 0 {name=Vfbb value=0.9}
C {lab_pin.sym} 1460 -30 0 0 {name=l67 sig_type=std_logic lab=t_vout}
C {lab_pin.sym} 1460 30 0 0 {name=l68 sig_type=std_logic lab=0}
C {vsource.sym} 1460 0 0 0 {name=Vtwin value=0.9}
C {code_shown.sym} 80 420 0 0 {name=run only_toplevel=false value=".param period=100n delay=50n edge=1n cycles=200 steps=20
.tran \{period/steps\} \{cycles*period\}
.ic v(v1)=0.50 v(v2)=0.65 v(v4)=1.22 v(u1)=0.40 v(d1)=0.50 v(u2)=0.50 v(d2)=0.65 v(u3)=0.65 v(d3)=0.90 v(u4)=0.90 v(d4)=1.22 v(t_v1)=0.56 v(t_v2)=0.74 v(t_u1)=0.40 v(t_d1)=0.56 v(t_u2)=0.56 v(t_d2)=0.74 v(t_u3)=0.74 v(t_d3)=0.90
.control
save v(vin) v(ck) v(ckb) v(vout) v(vload) v(v1) v(v2) v(v4) v(u1) v(d1) v(u2) v(d2) v(u3) v(d3) v(u4) v(d4) i(vfbb) i(vtwin)
set filetype=binary
run
write bench.raw
.endc"}
C {lab_pin.sym} 800 180 2 0 {name=l1005 sig_type=std_logic lab=vload}
C {lab_pin.sym} 800 480 2 0 {name=l1006 sig_type=std_logic lab=vload}
