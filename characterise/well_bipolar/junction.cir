* NPN card against the PSP junction of one lv NMOS
.lib cornerMOSlv.lib mos_ss
.param beta=1
.include wells.inc

* source, drain and gate on ground, body forward-biased
vbody body 0 0.6
vmos body bodymos 0
xmos 0 0 0 bodymos sg13_lv_nmos w=30u l=0.13u ng=10

* card with the same n+ area (as plus ad), collector current only
vnpn body base 0
vcollector body collector 0
xcard collector base 0 well_npn area=12.3 beta={beta}

.control
foreach celsius -40 27
  option temp=$celsius
  dc vbody 0.6 0.8 0.05
  echo "temp $celsius: body voltage, PSP junction, card collector, ratio"
  print v(body) i(vmos) i(vcollector) i(vmos)/i(vcollector)
end
.endc
.end
