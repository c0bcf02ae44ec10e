* 1 uA sink that cannot pull its node below ground
* Roll the current off over a 50 mV knee, as a kit NMOS sink does at slow_cold (85 % of its current at 0.1 V).
.subckt sink out iload=1u knee=50m
vsense out inner 0
bsink inner 0 i = {iload}*(1 - exp(-max(v(inner), 0)/{knee}))
.ends
