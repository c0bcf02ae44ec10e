* Loads and U to D differences about their limits, written by hand in the form Magic extracts
.subckt limits_under CK CKB GND V1 V2 V3
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
X2 U2 CK cap_cmim l=25.8u w=25.8u
X3 D2 CKB cap_cmim l=25.8u w=25.8u
X4 U3 CK cap_cmim l=25.8u w=25.8u
X5 D3 CKB cap_cmim l=25.8u w=25.8u
X6 U4 CK cap_cmim l=25.8u w=25.8u
X7 D4 CKB cap_cmim l=25.8u w=25.8u
Cl0 CK U1 5e-14
Cl1 CKB D1 5e-14
Cl2 U1 U2 1e-14
Cl3 D1 D2 1e-14
Cl4 D1 U1 4e-15
Cl5 CKB U1 2e-15
Cl6 CK D1 2e-15
Cl7 U1 V1 3e-15
Cl8 D1 V1 3e-15
Cl9 GND U1 1.0999e-14
Cl10 D1 GND 1.0999e-14
Cl11 U2 D2 4e-15
Cl12 U2 GND 1.5999e-14
Cl13 D2 GND 1.5999e-14
Cl14 U3 D3 4e-15
Cl15 U3 GND 1.6e-14
Cl16 D3 GND 1.5999e-14
Cl17 U4 GND 4e-14
Cl18 D4 GND 3e-14
.ends limits_under

.subckt limits_over CK CKB GND V1 V2 V3
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
X2 U2 CK cap_cmim l=25.8u w=25.8u
X3 D2 CKB cap_cmim l=25.8u w=25.8u
X4 U3 CK cap_cmim l=25.8u w=25.8u
X5 D3 CKB cap_cmim l=25.8u w=25.8u
X6 U4 CK cap_cmim l=25.8u w=25.8u
X7 D4 CKB cap_cmim l=25.8u w=25.8u
Cl0 CK U1 5e-14
Cl1 CKB D1 5e-14
Cl2 U1 U2 1e-14
Cl3 D1 D2 1e-14
Cl4 D1 U1 4e-15
Cl5 CKB U1 2e-15
Cl6 CK D1 2e-15
Cl7 U1 V1 3e-15
Cl8 D1 V1 3e-15
Cl9 GND U1 1.0999e-14
Cl10 D1 GND 1.0999e-14
Cl11 U2 D2 4e-15
Cl12 U2 GND 1.5999e-14
Cl13 D2 GND 1.6001e-14
Cl14 U3 D3 4e-15
Cl15 U3 GND 1.6e-14
Cl16 D3 GND 1.5999e-14
Cl17 U4 GND 4e-14
Cl18 D4 GND 3e-14
.ends limits_over

.subckt difference_u_over CK CKB GND
Cl0 U1 D1 4e-15
Cl1 U1 GND 1.4001e-14
Cl2 D1 GND 1.2e-14
Cl3 U2 D2 4e-15
Cl4 U2 GND 1.4e-14
Cl5 D2 GND 1.2e-14
.ends difference_u_over

.subckt difference_u_under CK CKB GND
Cl0 U1 D1 4e-15
Cl1 U1 GND 1.3999e-14
Cl2 D1 GND 1.2e-14
Cl3 U2 D2 4e-15
Cl4 U2 GND 1.4e-14
Cl5 D2 GND 1.2e-14
.ends difference_u_under

.subckt difference_d_over CK CKB GND
Cl0 U1 D1 4e-15
Cl1 U1 GND 1.2e-14
Cl2 D1 GND 1.4001e-14
Cl3 U2 D2 4e-15
Cl4 U2 GND 1.2e-14
Cl5 D2 GND 1.4e-14
.ends difference_d_over

.subckt difference_d_under CK CKB GND
Cl0 U1 D1 4e-15
Cl1 U1 GND 1.2e-14
Cl2 D1 GND 1.3999e-14
Cl3 U2 D2 4e-15
Cl4 U2 GND 1.2e-14
Cl5 D2 GND 1.4e-14
.ends difference_d_under

.subckt stage_unpaired CK CKB GND
Cl0 U1 D1 4e-15
Cl1 U1 GND 1e-14
Cl2 D1 GND 1e-14
Cl3 U2 GND 1e-14
Cl4 D3 GND 1e-14
.ends stage_unpaired

.subckt bias_stage_only CK CKB GND
Cl0 U4 D4 4e-15
Cl1 U4 GND 1e-14
Cl2 D4 GND 1e-14
.ends bias_stage_only
