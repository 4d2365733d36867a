* a 60 mV VDD step: W's deviation and settling
VDD vdd 0 pwl(0 {supply} 200u {supply} 200.1u {supply + 0.06})
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold_transient.cir
.nodeset v(w2)={supply/2} v(w1)={supply*0.75} v(z2)={supply*0.7} v(z1)={supply*0.7}

.control
set num_threads=1
tran 0.05u 600u
foreach buffer 2 1
  meas tran before find v(w$buffer) at=199u
  meas tran after find v(w$buffer) at=600u
  meas tran high max v(w$buffer) from=200u to=600u
  meas tran low min v(w$buffer) from=200u to=600u
  let deviation = 1e3 * max(abs(high - before), abs(low - before))
  let shift = 1e3 * (after - before)
  let distance = abs(v(w$buffer) - after)
  meas tran settle_s when distance=1m fall=last
  let settle = 1e6 * (settle_s - 200.1u)
  echo "measure buffer_{$buffer}_step_deviation_mv $&deviation"
  echo "measure buffer_{$buffer}_step_shift_mv $&shift"
  echo "measure buffer_{$buffer}_step_settle_us $&settle"
end
echo "bench done"
.endc
