* Written by hand in the form Magic extracts, with a wiring capacitor whose value was lost, so that its line reads as three nets
.subckt pump_small VIN CK CKB VOUT GND
X0 u1 CK cap_cmim l=25.8u w=25.8u
X1 d1 CKB cap_cmim l=25.8u w=25.8u
Cw0 U1 D1 2e-14
Cw1 U1 D1 GND
Cw2 d1 GND 9e-15
.ends pump_small
