* The p+ source of a PMOS 0.6 V above its body is forward by +0.6 V, and so is the body of an NMOS 0.6 V above its
* n+ source. Swapping the two voltages gives -0.6 V on each.
.lib cornerMOSlv.lib mos_tt
.temp 27

* Tie each drain and gate to the source, so that the body current is the current of the junctions alone. Give
* each device m=400, so that a forward junction carries microamperes at 0.6 V and a reverse one picoamperes.

* PMOS with its source at 0.6 V and its body at 0 V
Vp_forward p_forward 0 0.6
Vp_forward_body p_forward_body 0 0
Xp_forward p_forward p_forward p_forward p_forward_body sg13_lv_pmos w=10u l=0.13u ng=1 m=400

* PMOS with its source at 0 V and its body at 0.6 V
Vp_reverse p_reverse 0 0
Vp_reverse_body p_reverse_body 0 0.6
Xp_reverse p_reverse p_reverse p_reverse p_reverse_body sg13_lv_pmos w=10u l=0.13u ng=1 m=400

* NMOS with its body at 0.6 V and its source at 0 V
Vn_forward n_forward 0 0
Vn_forward_body n_forward_body 0 0.6
Xn_forward n_forward n_forward n_forward n_forward_body sg13_lv_nmos w=10u l=0.13u ng=1 m=400

* NMOS with its body at 0 V and its source at 0.6 V
Vn_reverse n_reverse 0 0.6
Vn_reverse_body n_reverse_body 0 0
Xn_reverse n_reverse n_reverse n_reverse n_reverse_body sg13_lv_nmos w=10u l=0.13u ng=1 m=400

.tran 1n 10n
.control
save v(p_forward) v(p_forward_body) v(p_reverse) v(p_reverse_body) v(n_forward) v(n_forward_body) v(n_reverse)
+ v(n_reverse_body) i(vp_forward_body) i(vp_reverse_body) i(vn_forward_body) i(vn_reverse_body)
set filetype=binary
run
write bench.raw
.endc
.end
