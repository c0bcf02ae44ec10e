* Unequal antiphase couplings written by hand in the form Magic extracts, the same lines forward and reversed
.subckt largest_forward CK CKB GND
Cp0 U1 D1 1.2e-14
Cp1 D1 u1 7e-15
Cp2 d2 U1 1.6e-14
Cp3 U1 D3 1.8e-14
Cp4 U1 CKB 4e-14
Cp5 D1 U2 2.1e-14
Cp6 U2 D2 5e-15
Cp7 CK D3 3e-14
Cp8 U3 CKB 5e-15
Cp9 U3 U2 9e-15
.ends largest_forward

.subckt largest_reversed CK CKB GND
Cp9 U2 U3 9e-15
Cp8 CKB U3 5e-15
Cp7 D3 CK 3e-14
Cp6 D2 U2 5e-15
Cp5 U2 D1 2.1e-14
Cp4 CKB U1 4e-14
Cp3 D3 U1 1.8e-14
Cp2 U1 d2 1.6e-14
Cp1 u1 D1 7e-15
Cp0 D1 U1 1.2e-14
.ends largest_reversed
