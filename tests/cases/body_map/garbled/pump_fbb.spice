* pump_fbb cut off in the middle of a device line
.subckt pump_fbb VIN CK CKB VOUT GND
XMN11 U1 D1 VIN V2 sg13_lv_nmos w=
