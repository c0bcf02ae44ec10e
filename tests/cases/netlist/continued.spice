* stage with continued lines, scale suffixes and directives
.include /nowhere/models.lib
.lib cornerMOSlv.lib mos_tt
.param wn=30u
.option scale=1
.GLOBAL VDD gnd

.SUBCKT stage IN Out ck GND
XMN1 Out ck IN
+ GND SG13_LV_NMOS
+ W=30u L=0.13U ng=10 m=1 $ continued over three lines
* a comment between two instances
XMP1 Out ck IN
+ VDD sg13_lv_pmos w=6E-5 l=130n ; spaces around the equal sign follow
+ ng = 20
XC1 Out ck cap_cmim w=7.0e-6 l=7.0e-6 m=4
XR1 IN Out rppd w=0.5u l=2.5meg
XB1 IN Out buffer
+ gain=1.5k drive=2G trip=.4 t=1t f=3f p=2p n=5N m=1M
.ends stage
.control
tran 1n 1u
write stage.raw
.endc
.END
XIGNORED after the end
