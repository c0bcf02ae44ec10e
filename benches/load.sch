v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump_fbb from rest with 20 pF on VOUT and the 1 uA NMOS mirror on VLOAD, with the well bipolars at NPN beta 20.} 80 -260 0 0 0.3 0.3 {}
T {Once VLOAD has passed 0.3 V the run stops 151 cycles after it passes VOUT / 2 and not before 500 cycles, or after 2,000 cycles where the switch never releases.} 80 -230 0 0 0.3 0.3 {}
T {obelo.measure reads bench.raw and prints the mean VLOAD and the efficiency over the last 50 cycles, the release level,} 80 -200 0 0 0.3 0.3 {}
T {and the largest forward bias of any junction over the run. Vsense carries the load current.} 80 -170 0 0 0.3 0.3 {}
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
C {pump_fbb.sym} 700 -40 0 0 {name=xdut}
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
C {pump_fbb_wells.sym} 700 260 0 0 {name=xwells beta=20}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1000 30 0 0 {name=l40 sig_type=std_logic lab=0}
C {capa.sym} 1000 0 0 0 {name=Cout value=20p}
C {lab_pin.sym} 1100 -30 0 0 {name=l41 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1100 30 0 0 {name=l42 sig_type=std_logic lab=sink}
C {ammeter.sym} 1100 0 0 0 {name=Vsense }
C {lab_pin.sym} 1220 70 0 0 {name=l43 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1180 100 0 0 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 130 0 0 {name=l45 sig_type=std_logic lab=0}
C {lab_pin.sym} 1220 100 2 0 {name=l46 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=XMout
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 70 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1340 100 0 0 {name=l48 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 130 0 0 {name=l49 sig_type=std_logic lab=0}
C {lab_pin.sym} 1380 100 2 0 {name=l50 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=XMref
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 70 0 0 {name=l51 sig_type=std_logic lab=0}
C {lab_pin.sym} 1460 130 0 0 {name=l52 sig_type=std_logic lab=gate}
C {isource.sym} 1460 100 0 0 {name=Iref value=0.92u}
C {code_shown.sym} 80 420 0 0 {name=run only_toplevel=false value=".param period=100n delay=50n edge=1n cycles=2000 steps=10 sense=0.3 settle=151 least=500
.csparam period=\{period\} sense=\{sense\} settle=\{settle\} least=\{least\}
Ehalf half_vout 0 vout 0 0.5
.tran \{period/steps\} \{cycles*period\} uic
.control
save v(vin) v(ck) v(ckb) v(vout) v(vload) v(v1) v(v2) v(v4) v(u1) v(d1) v(u2) v(d2) v(u3) v(d3) v(u4) v(d4) i(vin) i(vck) i(vckb) i(vsense) v(half_vout)
set filetype=binary
stop when v(vload) > $&sense
run
let last = length(time) - 1
if v(vload)[last] > sense
delete all
stop when v(vload) > v(half_vout)
resume
let last = length(time) - 1
let finish = time[last] + settle*period
if finish < least*period
let finish = least*period
end
delete all
stop when time > $&finish
resume
end
write bench.raw
.endc"}
C {lab_pin.sym} 800 180 2 0 {name=l1001 sig_type=std_logic lab=vload}
C {lab_pin.sym} 800 480 2 0 {name=l1002 sig_type=std_logic lab=vload}
