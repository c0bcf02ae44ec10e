* One 10 um x 10 um finger of the MOS capacitor at slow_cold, quasi-static (rfmode=0) and with the kit's
* non-quasi-static model (rfmode=1), at 1 kHz and at the pump's 10 MHz
.lib cornerMOSlv.lib mos_ss
.temp -40

vqs gate_qs 0 dc 0 ac 1
vnqs gate_nqs 0 dc 0 ac 1
xqs 0 gate_qs 0 0 sg13_lv_nmos w=10u l=10u ng=1 rfmode=0
xnqs 0 gate_nqs 0 0 sg13_lv_nmos w=10u l=10u ng=1 rfmode=1

.control
foreach volts 0.2 0.4 0.8 1.2
  alter vqs dc = $volts
  alter vnqs dc = $volts
  ac lin 1 1k 1k
  let qs = -imag(i(vqs)) / (2 * pi * 1e3) * 1e15
  let nqs = -imag(i(vnqs)) / (2 * pi * 1e3) * 1e15
  set slow_qs = $&qs
  set slow_nqs = $&nqs
  ac lin 1 10meg 10meg
  let qs = -imag(i(vqs)) / (2 * pi * 1e7) * 1e15
  let nqs = -imag(i(vnqs)) / (2 * pi * 1e7) * 1e15
  echo "finger $volts V fF: rfmode=0 $slow_qs at 1 kHz, $&qs at 10 MHz; rfmode=1 $slow_nqs at 1 kHz, $&nqs at 10 MHz"
  destroy all
end
.endc
.end
