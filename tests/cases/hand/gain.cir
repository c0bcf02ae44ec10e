* Two stages held at 0.6 V, 3 pF per capacitor on the FBB side and 2 pF on the twin. Vfbb takes
* 2*3p*(0.4 + 0.4 - 0.6)/100n = 12 uA and Vtwin 2*2p*0.2/100n = 8 uA, a ratio of 1.5.
.include stage.inc
.param vdd=0.4 period=100n edge=1n cycles=40
Vin vin 0 {vdd}
Vck ck 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vckb ckb 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
xfbb vin ck ckb vout stage cu=3p cd=3p
xtwin vin ck ckb t_vout stage cu=2p cd=2p
Vfbb vout 0 0.6
Vtwin t_vout 0 0.6

.tran 0.1n {cycles*period}
.control
save v(ck) v(ckb) v(vout) i(vfbb) i(vtwin)
set filetype=binary
run
write bench.raw
.endc
.end
