* power-up from 0 V with VDD, VREF and IBUF ramped in 10 us
* Integrate with gear, with 1e12 ohm on IBUF (1 pA at 1 V) as a path while
* its diodes are off: without them the step fell to 1e-17 s on IBUF during
* the ramp. With both, fast_cold, slow_fast and fast_slow still stall there.
.option method=gear
VDD vdd 0 pwl(0 0 10u {supply})
VREF vref 0 pwl(0 0 10u {supply/2})
IBUF vdd ibuf pwl(0 0 10u {ibuf})
RIBUF ibuf 0 1e12
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold_transient.cir

.control
set num_threads=1
tran 0.1u 1200u 0 5u uic
let error_2 = v(xbias.s2) - v(vref)
let error_1 = v(xbias.s1) - v(xbias.t1)
meas tran final_error_2 find error_2 at=1200u
meas tran final_error_1 find error_1 at=1200u

* settled once within 1 mV of the final error, since servo 1's own error
* at fast_hot is 1.4 mV
let away_2 = abs(error_2 - final_error_2)
let away_1 = abs(error_1 - final_error_1)
meas tran settle_2_s when away_2=1m fall=last
meas tran settle_1_s when away_1=1m fall=last
let settle_2 = 1e6 * settle_2_s
let settle_1 = 1e6 * settle_1_s
let final_2 = 1e3 * abs(final_error_2)
let final_1 = 1e3 * abs(final_error_1)
let current_2 = 1e6 * abs(@n.xb2.xm6.nsg13_lv_pmos[ids])
echo "measure servo_2_settle_us $&settle_2"
echo "measure servo_1_settle_us $&settle_1"
echo "measure servo_2_final_mv $&final_2"
echo "measure servo_1_final_mv $&final_1"
echo "bench done"
.endc
