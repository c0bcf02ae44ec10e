* 1 uA sink that cannot pull its node below ground
* Roll the current off over a 50 mV knee (86 % at 0.1 V), a little sharper than the mirror below.
.subckt sink out enable iload=1u knee=50m
vsense out inner 0
bsink inner 0 i = {iload}*v(enable)*(1 - exp(-max(v(inner), 0)/{knee}))
.ends

* kit NMOS mirror, 1.00 uA at 0.9 V at slow_cold
* Trim the reference to 0.92 uA because the output device draws 9 % more than the reference at 0.9 V.
.subckt mirror out
iref 0 gate 0.92u
xref gate gate 0 0 sg13_lv_nmos w=2u l=10u
vsense out drain 0
xout drain gate 0 0 sg13_lv_nmos w=2u l=10u
.ends

* power-good latch, enable goes to 1 V once sense passes 0.8 V
* Open the switch only below -0.2 V, so that the load stays on through an outage.
.subckt powergood sense enable
vhigh high 0 1
slatch high enable sense 0 latch off
rdown enable 0 1meg
.model latch sw vt=0.3 vh=0.5 ron=1 roff=1e12
.ends
