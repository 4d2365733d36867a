* closed servo loop of buffer 2: S2 after a 1 mV step of VREF
* The transient hold is used, since the DC hold's steep tanh forced
* steps of a few ps once W2 crossed it after the step.
VDD vdd 0 {supply}
VREF vref 0 pwl(0 {supply/2} 20u {supply/2} 20.01u {supply/2 + 1m})
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold_transient.cir
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}

.control
set num_threads=1
tran 0.02u 80u
meas tran start find v(xbias.s2) at=19.9u
meas tran finish find v(xbias.s2) at=80u
meas tran peak max v(xbias.s2) from=20u to=80u
let step = finish - start
let low = start + 0.1 * step
let high = start + 0.9 * step
meas tran rise_10 when v(xbias.s2)=$&low rise=1
meas tran rise_90 when v(xbias.s2)=$&high rise=1
let rise = 1e6 * (rise_90 - rise_10)
let overshoot = 100 * (peak - finish) / step
let size = 1e3 * step
echo "measure step_mv $&size"
echo "measure rise_us $&rise"
echo "measure overshoot_pct $&overshoot"
echo "bench done"
.endc
