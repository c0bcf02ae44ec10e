v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump_fbb into 20 pF on VOUT and the NMOS mirror trimmed to 1.00 uA on VLOAD, with the well bipolars at NPN beta 20,} 80 -320 0 0 0.3 0.3 {}
T {started in its periodic steady state at typical, or at fast_hot with hot=1 (phase_hot). Each line of initial voltages} 80 -290 0 0 0.3 0.3 {}
T {comes from a settled run of this deck, read by characterise/phase_state/initial.py. The drift rows fail a run over 0.5 %.} 80 -260 0 0 0.3 0.3 {}
T {obelo.measure prints the charge through Vpump and Vsense in the CK-high and CKB-high halves of the last 6 cycles.} 80 -230 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 600 20 0 0 {name=l10 sig_type=std_logic lab=vpump}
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
C {lab_pin.sym} 900 -30 0 0 {name=l23 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 900 30 0 0 {name=l24 sig_type=std_logic lab=vout}
C {ammeter.sym} 900 0 0 0 {name=Vpump }
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} 1000 0 0 0 {name=Cout value=20p}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1100 30 0 0 {name=l28 sig_type=std_logic lab=sink}
C {ammeter.sym} 1100 0 0 0 {name=Vsense }
C {lab_pin.sym} 1220 70 0 0 {name=l29 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1180 100 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 130 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 1220 100 2 0 {name=l32 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=XMout
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 70 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1340 100 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 130 0 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 1380 100 2 0 {name=l36 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=XMref
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 70 0 0 {name=l37 sig_type=std_logic lab=0}
C {lab_pin.sym} 1460 130 0 0 {name=l38 sig_type=std_logic lab=gate}
C {isource.sym} 1460 100 0 0 {name=Iref value=\{iref\}}
C {code_shown.sym} 80 420 0 0 {name=run only_toplevel=false value=".param hot=0
.param period=100n delay=0 edge=1n cycles=12 steps=\{hot == 1 ? 1200 : 600\} iref=\{hot == 1 ? 0.895u : 0.872u\}
.tran \{period/steps\} \{cycles*period\}
.if (hot == 1)
.ic v(vout)=1.0835 v(v1)=0.5692 v(v2)=0.8439 v(v4)=1.3078 v(u1)=0.4151 v(d1)=0.5689 v(u2)=0.5717 v(d2)=0.8435 v(u3)=0.8468 v(d3)=1.0838 v(u4)=1.0853 v(d4)=1.3171
.else
.ic v(vout)=1.3047 v(v1)=0.6800 v(v2)=0.9939 v(v4)=1.5835 v(u1)=0.4004 v(d1)=0.6797 v(u2)=0.6820 v(d2)=0.9939 v(u3)=0.9946 v(d3)=1.3050 v(u4)=1.3058 v(d4)=1.6178
.endif
.control
save v(ck) v(ckb) v(vout) v(vload) i(vpump) i(vsense)
set filetype=binary
run
write bench.raw
.endc"}
C {lab_pin.sym} 800 180 2 0 {name=l1007 sig_type=std_logic lab=vload}
C {lab_pin.sym} 600 260 0 0 {name=l2001 sig_type=std_logic lab=vin}
C {lab_pin.sym} 600 280 0 0 {name=l2002 sig_type=std_logic lab=ck}
C {lab_pin.sym} 600 300 0 0 {name=l2003 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 600 320 0 0 {name=l2004 sig_type=std_logic lab=vpump}
C {lab_pin.sym} 600 340 0 0 {name=l2005 sig_type=std_logic lab=0}
C {lab_pin.sym} 800 260 2 0 {name=l2006 sig_type=std_logic lab=v1}
C {lab_pin.sym} 800 280 2 0 {name=l2007 sig_type=std_logic lab=v2}
C {lab_pin.sym} 800 300 2 0 {name=l2008 sig_type=std_logic lab=v4}
C {lab_pin.sym} 800 320 2 0 {name=l2009 sig_type=std_logic lab=u1}
C {lab_pin.sym} 800 340 2 0 {name=l2010 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 360 2 0 {name=l2011 sig_type=std_logic lab=u2}
C {lab_pin.sym} 800 380 2 0 {name=l2012 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 400 2 0 {name=l2013 sig_type=std_logic lab=u3}
C {lab_pin.sym} 800 420 2 0 {name=l2014 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 440 2 0 {name=l2015 sig_type=std_logic lab=u4}
C {lab_pin.sym} 800 460 2 0 {name=l2016 sig_type=std_logic lab=d4}
C {lab_pin.sym} 800 480 2 0 {name=l2017 sig_type=std_logic lab=vload}
C {pump_fbb_wells.sym} 700 260 0 0 {name=xwells beta=20}
