* VOUT falls through 0.8 V at 1 + 0.2/0.5 = 1.4 us and stays at 0.5 V, so it never starts up.
Vout vout 0 pwl(0 1 1u 1 2u 0.5 6u 0.5)

.tran 10n 6u
.control
save v(vout)
set filetype=binary
run
write bench.raw
.endc
.end
