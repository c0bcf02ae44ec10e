* cross-coupled doubler stage
.subckt doubler in out up down nbody pbody ck ckb wn=30u wp=60u c=4p ngn=10 ngp=20
xmn1 up down in nbody sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmn2 down up in nbody sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmp1 up down out pbody sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmp2 down up out pbody sg13_lv_pmos w={wp} l=0.13u ng={ngp}
cup up ck {c}
cdown down ckb {c}
.ends

* three stages and the bias stage, paper's body map
.subckt pump_fbb v0 v1 v2 v3 v4 u1 d1 u2 d2 u3 d3 u4 d4 ck ckb c=4p cbias=0.4p
x1 v0 v1 u1 d1 v2 0 ck ckb doubler c={c}
x2 v1 v2 u2 d2 v3 v0 ck ckb doubler c={c}
x3 v2 v3 u3 d3 v4 v1 ck ckb doubler c={c}
x4 v3 v4 u4 d4 v3 v4 ck ckb doubler wn=3u wp=6u c={cbias} ngn=1 ngp=2
.ends
