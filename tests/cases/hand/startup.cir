* VOUT falls through 0.8 V at 1 + 0.2/0.5 = 1.4 us, then rises from 0.5 V at 3 us at 0.25 V/us and passes
* 0.8 V again at 3 + 0.3/0.25 = 4.2 us, the start-up time.
Vout vout 0 pwl(0 1 1u 1 2u 0.5 3u 0.5 5u 1 6u 1)

.tran 10n 6u
.control
save v(vout)
set filetype=binary
run
write bench.raw
.endc
.end
