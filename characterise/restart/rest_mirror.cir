* start from rest into the kit NMOS mirror at slow_cold
.lib cornerMOSlv.lib mos_ss
.include pump.inc
.include load.inc
.temp -40

vin v0 0 0.4
vck ck 0 pulse(0 0.4 50n 1n 1n 49n 100n)
vckb ckb 0 pulse(0.4 0 50n 1n 1n 49n 100n)

xpump v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 ck ckb pump_fbb c=3.6p cbias=0.36p
cload v3 0 20p
xsink v3 mirror

.control
tran 2n 300u uic
meas tran t_08 when v(v3)=0.8 rise=1
meas tran v_min min v(v3)
meas tran v_50 find v(v3) at=50u
meas tran v_150 find v(v3) at=150u
meas tran v_end avg v(v3) from=295u to=300u
meas tran i_end avg i(v.xsink.vsense) from=295u to=300u
meas tran v1_end avg v(v1) from=295u to=300u
meas tran v2_end avg v(v2) from=295u to=300u
meas tran v4_end avg v(v4) from=295u to=300u
.endc
.end
