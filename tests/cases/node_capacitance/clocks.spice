* One stage whose nodes touch both clocks, written by hand in the form Magic extracts in four line orders
.subckt clocks_ck_first_node_first CK CKB GND
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
Cc0 U1 CK 5e-15
Cc1 D1 CK 4e-15
Cc2 U1 CKB 3e-15
Cc3 D1 CKB 7e-15
Cc4 U1 D1 2e-15
Cc5 CK CKB 1e-13
.ends clocks_ck_first_node_first

.subckt clocks_ckb_first_node_first CK CKB GND
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
Cc0 D1 CKB 7e-15
Cc1 U1 CKB 3e-15
Cc2 D1 CK 4e-15
Cc3 U1 CK 5e-15
Cc4 D1 U1 2e-15
Cc5 CKB CK 1e-13
.ends clocks_ckb_first_node_first

.subckt clocks_ck_first_clock_first CK CKB GND
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
Cc0 CK U1 5e-15
Cc1 CK D1 4e-15
Cc2 CKB U1 3e-15
Cc3 CKB D1 7e-15
Cc4 U1 D1 2e-15
Cc5 CK CKB 1e-13
.ends clocks_ck_first_clock_first

.subckt clocks_ckb_first_clock_first CK CKB GND
X0 U1 CK cap_cmim l=25.8u w=25.8u
X1 D1 CKB cap_cmim l=25.8u w=25.8u
Cc0 CKB d1 7e-15
Cc1 CKB u1 3e-15
Cc2 CK d1 4e-15
Cc3 CK u1 5e-15
Cc4 d1 u1 2e-15
Cc5 CKB CK 1e-13
.ends clocks_ckb_first_clock_first
