* buffer gain W/Z at 100 Hz and in band, its phase in band against 100 Hz, and its -3 dB frequency, on 1.24 pF
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold.cir
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}

.control
set num_threads=1
foreach buffer 2 1
  if $buffer = 2
    alter VAC_2 ac=1
    alter VAC_1 ac=0
  else
    alter VAC_2 ac=0
    alter VAC_1 ac=1
  end
  ac dec 40 10 1g
  let gain = mag(v(w$buffer) / v(z$buffer))
  meas ac gain_dc find gain at=100
  meas ac gain_band find gain at=2meg
  let corner = gain_band / sqrt(2)
  meas ac pole_hz when gain=$&corner fall=last
  let phase = cph(v(w$buffer) / v(z$buffer)) * 180 / pi
  meas ac phase_dc find phase at=100
  meas ac phase_band find phase at=2meg
  let lag = phase_band - phase_dc
  let change = 100 * (gain_band / gain_dc - 1)
  echo "measure buffer_{$buffer}_gain_dc $&gain_dc"
  echo "measure buffer_{$buffer}_gain_band $&gain_band"
  echo "measure buffer_{$buffer}_band_change_pct $&change"
  echo "measure buffer_{$buffer}_pole_hz $&pole_hz"
  echo "measure buffer_{$buffer}_phase_band_deg $&lag"
end
echo "bench done"
.endc
