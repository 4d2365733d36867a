* power-up from 0 V with VDD, VREF and IBUF ramped in 10 us
VDD vdd 0 pwl(0 0 10u {supply})
VREF vref 0 pwl(0 0 10u {supply/2})
IBUF vdd ibuf_sense pwl(0 0 10u {ibuf})
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold_transient.cir

.control
set num_threads=1
tran 0.1u 600u uic
let error_2 = abs(v(xbias.s2) - v(vref))
let error_1 = abs(v(xbias.s1) - v(xbias.t1))
meas tran settle_2_s when error_2=1m fall=last
meas tran settle_1_s when error_1=1m fall=last
meas tran final_error_2 find error_2 at=600u
meas tran final_error_1 find error_1 at=600u
let settle_2 = 1e6 * settle_2_s
let settle_1 = 1e6 * settle_1_s
let final_2 = 1e3 * final_error_2
let final_1 = 1e3 * final_error_1
let current_2 = 1e6 * abs(@n.xb2.xm6.nsg13_lv_pmos[ids])
echo "measure servo_2_settle_us $&settle_2"
echo "measure servo_1_settle_us $&settle_1"
echo "measure servo_2_final_mv $&final_2"
echo "measure servo_1_final_mv $&final_1"
echo "bench done"
.endc
