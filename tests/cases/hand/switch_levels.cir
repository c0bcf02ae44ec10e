* load_switch from its schematic netlist at typical, with the 1 uA NMOS mirror of the switch_ramp bench on VLOAD.
* VOUT ramps to 1.6 V in 10 ms, holds for 1 ms and falls back in 10 ms, as in the bench, so that the
* switch follows its DC levels. Each DC sweep then starts every point from the one before, so the sweep up from 0 V
* stays open up to the release level and the sweep down from 1.6 V stays released down to the drop-out level.
.lib cornerMOSlv.lib mos_tt
.include load_switch.spice
.temp 27
.param rise=10m hold=1m top=1.6

Vout vout 0 pwl(0 0 {rise} {top} {rise+hold} {top} {2*rise+hold} 0)
xdut vout vload 0 load_switch
Vsense vload sink 0
XMout sink gate 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
XMref gate gate 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
Iref 0 gate 0.92u

.tran 2u {2*rise+hold}
.control
save v(vout) v(vload) i(vout) i(vsense)
set filetype=binary
run
write bench.raw
dc Vout 0 1.6 1m
wrdata up.txt v(vload)
dc Vout 1.6 0 -1m
wrdata down.txt v(vload)
.endc
.end
