* operating point: buffer currents, IBUF copies, servo errors, saturation margins
VDD vdd 0 {supply}
VREF vref 0 {supply/2}
IBUF vdd ibuf_sense {ibuf}
VIBUF ibuf_sense ibuf 0
XBIAS vdd 0 ibuf vref vg1 vg2 buffer_bias
.include hold.cir
.nodeset v(xbias.s2)={supply/2} v(xbias.s1)={supply*0.74} v(xbias.t1)={supply*0.74}

.control
set num_threads=1
.include seed.control
op
let buffer_2 = 1e6 * abs(@n.xb2.xm6.nsg13_lv_pmos[ids])
let buffer_1 = 1e6 * abs(@n.xb1.xm6.nsg13_lv_pmos[ids])
let source_2 = 1e6 * abs(@n.xbias.xbranch_2.xsource.nsg13_lv_pmos[ids])
let source_1 = 1e6 * abs(@n.xbias.xbranch_1.xsource.nsg13_lv_pmos[ids])
let target = 1e6 * abs(@n.xbias.xbank.xtarget.nsg13_lv_pmos[ids])
let reference = 1e6 * abs(i(VIBUF))
let servo_2 = 1e3 * (v(xbias.s2) - v(vref))
let servo_1 = 1e3 * (v(xbias.s1) - v(xbias.t1))
let hold_2 = 1e3 * (v(w2) - v(vref))
let hold_1 = 1e3 * (v(w1) - v(z2))
let supply_current = -1e6 * i(VDD)
echo "measure ibuf_ua $&reference"
echo "measure buffer_2_ua $&buffer_2"
echo "measure buffer_1_ua $&buffer_1"
echo "measure source_2_ua $&source_2"
echo "measure source_1_ua $&source_1"
echo "measure target_ua $&target"
echo "measure servo_2_error_mv $&servo_2"
echo "measure servo_1_error_mv $&servo_1"
echo "measure hold_2_mv $&hold_2"
echo "measure hold_1_mv $&hold_1"
echo "measure w2_v $&v(w2)"
echo "measure vg2_v $&v(vg2)"
echo "measure vg1_v $&v(vg1)"
echo "measure z2_v $&v(z2)"
echo "measure idd_ua $&supply_current"
.include margins.control
echo "bench done"
.endc
