* an extracted netlist cut off in the middle of a device line
.subckt xpair_test UN DN SN BN ISO UP DP SP BP GND
X0 SN UN DN BN sg13_lv_nmos ad=0.475p pd=
