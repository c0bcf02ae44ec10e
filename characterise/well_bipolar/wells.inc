* parasitic bipolars of the pump's wells

* The NPN card well_npn and the pnpMPA setting come from benches/well_bipolar.lib, which the
* benches read too. Set beta in the deck before this file is read.
.include well_bipolar.lib

* One NPN for each n+ node of a well, with base and collector on the well's body net.
* Emitter areas are the as and ad that the kit's sg13_lv_nmos computes for the pump devices,
* summed over the pair (30 um in 10 fingers, bias stage 3 um in 1 finger).
.subckt npn_wells v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4

* stage 1 NMOS well on v2
vnpn1 v2 n1 0
xn1s n1 n1 v0 well_npn area=13.2 beta={beta}
xn1u n1 n1 u1 well_npn area=5.7 beta={beta}
xn1d n1 n1 d1 well_npn area=5.7 beta={beta}

* stage 2 NMOS well on v3
vnpn2 v3 n2 0
xn2s n2 n2 v1 well_npn area=13.2 beta={beta}
xn2u n2 n2 u2 well_npn area=5.7 beta={beta}
xn2d n2 n2 d2 well_npn area=5.7 beta={beta}

* stage 3 NMOS well on v4
vnpn3 v4 n3 0
xn3s n3 n3 v2 well_npn area=13.2 beta={beta}
xn3u n3 n3 u3 well_npn area=5.7 beta={beta}
xn3d n3 n3 d3 well_npn area=5.7 beta={beta}

* bias stage NMOS well on v3
vnpn4 v3 n4 0
xn4s n4 n4 v3 well_npn area=2.04 beta={beta}
xn4u n4 n4 u4 well_npn area=1.02 beta={beta}
xn4d n4 n4 d4 well_npn area=1.02 beta={beta}
.ends

* One pnpMPA for each p+ node of an n-well, base on the well's body net, collector on the
* substrate. Emitter areas are the as and ad of sg13_lv_pmos (60 um in 20 fingers, bias stage
* 6 um in 2), and collector areas keep the kit's default ratio of 6.67 to the emitter area.
.subckt pnp_wells v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4

* stage 1 PMOS well on ground
vpnpb1 p1b 0 0
vpnpc1 p1c 0 0
xp1s p1c p1b v1 pnpMPA a=24.6p ac=164p
xp1u p1c p1b u1 pnpMPA a=11.4p ac=76p
xp1d p1c p1b d1 pnpMPA a=11.4p ac=76p

* stage 2 PMOS well on v0
vpnpb2 p2b v0 0
vpnpc2 p2c 0 0
xp2s p2c p2b v2 pnpMPA a=24.6p ac=164p
xp2u p2c p2b u2 pnpMPA a=11.4p ac=76p
xp2d p2c p2b d2 pnpMPA a=11.4p ac=76p

* stage 3 PMOS well on v1
vpnpb3 p3b v1 0
vpnpc3 p3c 0 0
xp3s p3c p3b v3 pnpMPA a=24.6p ac=164p
xp3u p3c p3b u3 pnpMPA a=11.4p ac=76p
xp3d p3c p3b d3 pnpMPA a=11.4p ac=76p

* bias stage PMOS well on v4
vpnpb4 p4b v4 0
vpnpc4 p4c 0 0
xp4s p4c p4b v4 pnpMPA a=4.08p ac=27p
xp4u p4c p4b u4 pnpMPA a=1.14p ac=7.6p
xp4d p4c p4b d4 pnpMPA a=1.14p ac=7.6p
.ends
