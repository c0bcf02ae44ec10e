* Vertical bipolars of the pump's wells, which the kit's models leave out
* The basis of both cards is in characterise/well_bipolar.

* Zero pnpMPA's emitter capacitance, which the PMOS junction in PSP already carries.
.param sgp_mpa_cje=0

* NPN of an isolated p-well for one n+ node, area in um2 of emitter
* IS is beta times the bottom saturation current density of the kit's lv NMOS junction
* (idsatrbot 6.3087e-8 A/m2 at trj 21 C). EG 1.15 makes the card follow the PSP junction
* within 10 % above 0.75 V at -40 C and 27 C (characterise/well_bipolar/junction.cir).
.subckt well_npn c b e area=1 beta=20
.model npn_well npn is={beta*6.3087e-20} bf={beta} nf=1 br=1 tnom=21 xti=3 eg=1.15
q1 c b e npn_well area={area}
.ends well_npn
