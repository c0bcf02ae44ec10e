* Vin delivers 0.4 V * 1 uA = 0.4 uW, all of it into the load, and each clock C*V^2*f = 4p*0.16*10M = 6.4 uW
* into its RC load, so the efficiency is 0.4/(0.4 + 2*6.4) = 3.03 %.

* Give the clocks 10 ps edges, so that each edge loses the full C*V^2/2 of a step in its 4 ns RC load. The
* bench's 1 ns edges would lose 8 % less.
.param vdd=0.4 period=100n edge=10p cycles=40
Vin vin 0 {vdd}
Vswitch vin vout 0
Vsense vout vload 0
Rload vload 0 400k

Vck ck 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Rck ck ck_load 1k
Cck ck_load 0 4p
Vckb ckb 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Rckb ckb ckb_load 1k
Cckb ckb_load 0 4p

.tran 0.1n {cycles*period}
.control
save v(vin) v(ck) v(ckb) v(vout) v(vload) i(vin) i(vck) i(vckb) i(vsense)
set filetype=binary
run
write bench.raw
.endc
.end
