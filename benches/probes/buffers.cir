* both inverting buffers with their replicas and the IBUF mirror

.param vref={supply/2} ibuf=2.5u
.param finger=5u fingers=1 length=0.5u
.param sink_width=2u sink_length=1u
.param rgate=1m cgate_pf=0

* signal reference
VREF vref 0 {vref}

* bias input
IBUF vdd nbias {ibuf}
XREFERENCE nbias nbias 0 0 sg13_lv_nmos w={sink_width} l={sink_length}

* buffer 2 replica, one eighth of M6
XSINK_2A replica2 nbias 0 0 sg13_lv_nmos w={sink_width} l={sink_length}
XSINK_2B replica2 nbias 0 0 sg13_lv_nmos w={sink_width} l={sink_length}
XREPLICA_2 replica2 replica2 vref vref sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}
RGATE_2 replica2 vg2 {rgate}
CGATE_2 vg2 0 {cgate_pf * 1e-12}

* buffer 2
XM5_2 w2 z2 vdd vdd sg13_lv_pmos w={8*fingers*finger} l={length} ng={8*fingers}
XM6_2 0 vg2 w2 w2 sg13_lv_pmos w={8*fingers*finger} l={length} ng={8*fingers}
CLOAD_2 w2 0 1.24p

* buffer 1 replica, two stacked diodes from VDD
XSINK_1 replica1 nbias 0 0 sg13_lv_nmos w={sink_width} l={sink_length}
XREPLICA_1A stack stack vdd vdd sg13_lv_pmos w={fingers*finger/2} l={length} ng={fingers}
XREPLICA_1B replica1 replica1 stack stack sg13_lv_pmos w={fingers*finger/2} l={length} ng={fingers}
RGATE_1 replica1 vg1 {rgate}
CGATE_1 vg1 0 {cgate_pf * 1e-12}

* buffer 1
XM5_1 w1 z1 vdd vdd sg13_lv_pmos w={4*fingers*finger} l={length} ng={8*fingers}
XM6_1 0 vg1 w1 w1 sg13_lv_pmos w={4*fingers*finger} l={length} ng={8*fingers}
CLOAD_1 w1 0 1.24p

* filter loop at DC
* Hold W2 at VREF and W1 at the level of z2 through a 1 Meg, 1 F low-pass,
* so that the hold acts at DC only and Z is an AC ground driven by VAC.
* The tanh gain of 200 gives a loop gain near 120, which holds W within a
* few millivolts. Bound the drive to the rails, since an unbounded one let
* the operating point settle with Z hundreds of volts away and M6 carrying
* milliamps.
* Keep RHOLD small, since M5's gate leakage at 125 C dropped 0.2 V across 1 G.
BHOLD_2 drive2 0 v={supply/2 * (1 + tanh(200 * (v(w2) - v(vref))))}
RHOLD_2 drive2 z2 1Meg
CHOLD_2 z2 ac2 1
VAC_2 ac2 0 dc 0 ac 1
BHOLD_1 drive1 0 v={supply/2 * (1 + tanh(200 * (v(w1) - v(z2))))}
RHOLD_1 drive1 z1 1Meg
CHOLD_1 z1 ac1 1
VAC_1 ac1 0 dc 0 ac 1
.nodeset v(w2)={supply/2} v(w1)={supply/2} v(z2)={supply/2} v(z1)={supply/2}
.nodeset v(gauge2)={supply/2} v(gauge1)={supply/2}

* gauges at the replica current density, fed by ideal sinks
XGAUGE_2 gauge2 gauge2 vdd vdd sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}
IGAUGE_2 gauge2 0 {2*ibuf}
XGAUGE_1 gauge1 gauge1 vdd vdd sg13_lv_pmos w={fingers*finger/2} l={length} ng={fingers}
IGAUGE_1 gauge1 0 {ibuf}

* sink unit against its drain voltage, at unit and four times the length
XSINK_GAUGE drain_gauge nbias 0 0 sg13_lv_nmos w={sink_width} l={sink_length}
IREFERENCE_LONG vdd nbias_long {ibuf}
XREFERENCE_LONG nbias_long nbias_long 0 0 sg13_lv_nmos w={4*sink_width} l={4*sink_length}
XSINK_GAUGE_LONG drain_gauge nbias_long 0 0 sg13_lv_nmos w={4*sink_width} l={4*sink_length}
VSINK_GAUGE drain_gauge 0 0.3
