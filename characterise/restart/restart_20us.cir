* load restart at slow_cold
.lib cornerMOSlv.lib mos_ss
.include pump.inc
.include load.inc
.temp -40

* input and clocks, off from 100 us to 120 us
vpower power 0 pwl(0 1 100u 1 100.01u 0 120u 0 120.01u 1)
bvin v0 0 v = 0.4*v(power)
vclock clock 0 pulse(0 0.4 50n 1n 1n 49n 100n)
bck ck 0 v = v(clock)*v(power)
bckb ckb 0 v = (0.4 - v(clock))*v(power)

xpump v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 ck ckb pump_fbb c=3.6p cbias=0.36p
cload v3 0 20p

xpowergood v3 enable powergood
xsink v3 enable sink

.control
tran 2n 300u uic
meas tran t_on when v(v3)=0.8 rise=1
meas tran v_before avg v(v3) from=95u to=100u
meas tran i_before avg i(v.xsink.vsense) from=95u to=100u
meas tran v_outage find v(v3) at=120u
meas tran v1_outage find v(v1) at=120u
meas tran v2_outage find v(v2) at=120u
meas tran t_back when v(v3)=0.8 rise=1 td=120u
meas tran v_end avg v(v3) from=295u to=300u
meas tran i_end avg i(v.xsink.vsense) from=295u to=300u
meas tran v1_end avg v(v1) from=295u to=300u
meas tran v2_end avg v(v2) from=295u to=300u
meas tran v4_end avg v(v4) from=295u to=300u
.endc
.end
