* One doubler stage with ideal switches. In steady state each CK-high half carries cu*(VIN + 0.4 - OUT) into OUT
* and each CKB-high half cd*(VIN + 0.4 - OUT).
.subckt stage vin ck ckb out cu=1p cd=1p

* Drive the plates from buffered clocks that swing 0 to 0.4 V while the clock lies between 0.15 and 0.25 V, when
* every switch is open. A plate on the clock itself would move while its switches still conduct.
Eplate_u plate_u 0 table {v(ck)} = (0.15, 0) (0.25, 0.4)
Eplate_d plate_d 0 table {v(ckb)} = (0.15, 0) (0.25, 0.4)
Cu u plate_u {cu}
Cd d plate_d {cd}

* Input switches
Suin u vin 0 ck low
Sdin d vin 0 ckb low

* Output switches
Suout u out ck 0 high
Sdout d out ckb 0 high

.model low sw vt=-0.1 vh=0 ron=10 roff=1e12
.model high sw vt=0.3 vh=0 ron=10 roff=1e12
.ends stage
