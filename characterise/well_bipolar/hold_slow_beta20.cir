* VOUT held at 0.9 V, slow_cold, NPN beta 20 and pnpMPA
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_typ
.param beta=20
.include wells.inc
.include pump.inc
.temp -40

vin v0 0 0.4
vck ck 0 pulse(0 0.4 50n 1n 1n 49n 100n)
vckb ckb 0 pulse(0.4 0 50n 1n 1n 49n 100n)

xpump v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 ck ckb pump_fbb c=3.6p cbias=0.36p
xnpn v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 npn_wells
xpnp v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 pnp_wells
vhold v3 0 0.9

.control
tran 1n 30u uic
meas tran i_out avg i(vhold) from=25u to=30u
meas tran i_out_before avg i(vhold) from=20u to=25u
meas tran v1_avg avg v(v1) from=25u to=30u
meas tran v2_avg avg v(v2) from=25u to=30u
meas tran v4_avg avg v(v4) from=25u to=30u
meas tran i_npn1 avg i(v.xnpn.vnpn1) from=25u to=30u
meas tran i_npn2 avg i(v.xnpn.vnpn2) from=25u to=30u
meas tran i_npn3 avg i(v.xnpn.vnpn3) from=25u to=30u
meas tran i_npn4 avg i(v.xnpn.vnpn4) from=25u to=30u
meas tran i_pnp1_sub avg i(v.xpnp.vpnpc1) from=25u to=30u
meas tran i_pnp1_base avg i(v.xpnp.vpnpb1) from=25u to=30u
meas tran i_pnp2_sub avg i(v.xpnp.vpnpc2) from=25u to=30u
meas tran i_pnp2_base avg i(v.xpnp.vpnpb2) from=25u to=30u
meas tran i_pnp3_sub avg i(v.xpnp.vpnpc3) from=25u to=30u
meas tran i_pnp3_base avg i(v.xpnp.vpnpb3) from=25u to=30u
meas tran i_pnp4_sub avg i(v.xpnp.vpnpc4) from=25u to=30u
meas tran i_pnp4_base avg i(v.xpnp.vpnpb4) from=25u to=30u
.endc
.end
