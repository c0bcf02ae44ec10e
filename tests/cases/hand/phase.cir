* Stage with 4 pF on U and 2 pF on D, input 0.4 V, output held at 0.6 V. Each CK-high half carries
* 4p*(0.4 + 0.4 - 0.6) = 800 fC into VOUT, each CKB-high half 2p*0.2 = 400 fC, mismatch 400/600 = 66.7 %.
.include stage.inc
.param vdd=0.4 period=100n edge=1n cycles=40
Vin vin 0 {vdd}
Vck ck 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vckb ckb 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
xstage vin ck ckb vpump stage cu=4p cd=2p
Vpump vpump vout 0
Vout vout 0 0.6
* A load behind a second sense source, as in the phase bench: it takes 1.5 uA of the stage's charge past Vsense,
* and only the sum of both sources gives the stage's charge.
Vsense vpump vload 0
Rload vload 0 400k

.tran 0.1n {cycles*period}
.control
save v(ck) v(ckb) v(vout) v(vload) i(vpump) i(vsense)
set filetype=binary
run
write bench.raw
.endc
.end
