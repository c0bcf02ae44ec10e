* Two pump stages and a bias cell written by hand in the form Magic extracts, wiring capacitance in farads
.subckt pump_small VIN CK CKB VOUT GND
X0 u1 CK cap_cmim l=25.8u w=25.8u
X1 d1 CKB cap_cmim l=25.8u w=25.8u
X2 u2 CK cap_cmim l=25.8u w=25.8u
X3 d2 CKB cap_cmim l=25.8u w=25.8u
X4 VIN d1 u1 v1 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X5 v1 u2 d2 VOUT sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
Cw0 U1 D1 2e-14
Cw1 d1 U1 1e-14
Cw2 CK u1 5e-15
Cw3 U1 CKB 3e-15
Cw4 u1 GND 8e-15
Cw5 U1 VIN 4e-15
Cw6 U1 u2 2e-15
Cw7 d2 U1 6e-15
Cw8 CKB d1 7e-15
Cw9 d1 GND 9f
Cw10 D1 v1 1.5fF
Cw11 U2 D2 1.2e-14
Cw12 CK CKB 1.5e-13
Cw13 CK d1 2.5e-15
Cw14 D2 d1 4e-15
Cw15 VOUT D2 3.5e-15
Cw16 GND U2 1.1e-14
Cw17 CK U2 2e-14
Cw18 CKB d2 1.8e-14
Cw19 D2 CK 6e-16
Cw20 U2 v1 2.2e-15
Cw21 u2 CKB 1.3e-15
Cw22 D2 GND 7.7e-15
Cw23 VIN GND 2.5e-14
.ends pump_small

.subckt bias_only VIN VOUT GND
X0 VIN VOUT cap_cmim l=25.8u w=25.8u
Cb0 VIN GND 1e-15
.ends bias_only
