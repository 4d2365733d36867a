Inverting buffers and their bias
================================

Each VDIBA ends in an inverting buffer: a pMOS common-source device M5 (source VDD, gate Z, drain W) over a matched pMOS M6 (source W, gate VG, drain VSS), each in its own n-well tied to its source. M6 carries the buffer's current, which VG sets, and from W it looks like a conductance gm6, so the gain W/Z is gm5 / (gm6 + gds5 + gds6), a little under 1. Buffer 2 drives OUT and buffer 1 drives A1's w1.

VG is held by a servo around a replica of one M6 finger. The replica's source S is fed from VDD by a pMOS copy of the bias current, and the servo drives VG until S sits at a target: VREF for buffer 2, whose W is held at VREF by the filter loop, and T1 for buffer 1, whose W follows z2. T1 is the drain of a pMOS diode that is one M5 finger at buffer 2's current density, so it reproduces z2's level. M6 then carries the replica's current times its finger count. A MIM capacitor C_G from VG to VSS sets the servo's dominant pole and holds VG in band.

The bias is generated. ``lib/coogm/bias.tcl`` writes its subcircuits from the bias design of the spec (``bias`` in specs/vdiba_biquad.tcl), and ``coogm netlist`` puts them into netlist/vdiba_biquad.spice beside the VDIBA. The sizer runs one op deck of the biquad a corner and predicts each servo's loop, offset and noise from it (doc/sizer.rst). The benches in benches/buffer include netlist/vdiba_biquad.spice.

Subcircuits
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - subcircuit
     - ports
     - content
   * - inverting_buffer
     - VDD VSS Z W VG, parameter units
     - M5 and M6, each units repeats of a 20/0.5 um pMOS finger of 4 gates
   * - buffer_bias
     - VDD VSS IBUF VREF VG1 VG2
     - the bank and both bias branches
   * - buffer_bank
     - VDD VSS IBUF NB T1 PCAS
     - IBUF into two stacked nMOS diodes (NB, and the cascode gate on the IBUF node), the target diode T1 on a cascoded copy of IBUF, and PCAS two M5 fingers below VDD
   * - buffer_branch_2
     - VDD VSS TARGET SENSE S VG NB NC T1 PCAS
     - source copied from T1 and cascoded from PCAS, replica, servo_p, C_G of cmim units
   * - buffer_branch_1
     - VDD VSS TARGET SENSE S VG NB NC T1
     - source copied from T1 at T1's own VDS, replica, servo_shifted, C_G
   * - servo_p
     - VDD VSS PLUS MINUS OUT NB NC TP
     - pMOS pair folded into nMOS cascodes, a pMOS mirror load with a shunt diode on each side, a pMOS drive and an nMOS sink at VG
   * - servo_shifted
     - VDD VSS PLUS MINUS OUT NB NC TP
     - a matched pair of nMOS followers on NB sinks that shift PLUS and MINUS down, into the folded stage of servo_p

SENSE is the servo's input and S the replica's source. buffer_bias ties them. The loop bench breaks them apart.

Servo 1's inputs, T1 and S1, sit at z2's level, 0.67 V at slow_cold to 1.15 V at fast_hot, where the tail of a pMOS pair has no headroom at slow_cold. servo_shifted moves both inputs down by one nMOS follower each, a matched pair of large devices on equal sinks, and feeds them to the folded pMOS stage of servo_p with its sizes. The followers' offset adds to the stage's at the input, so they are large, and their sinks are long and low in gm, so that the sinks' current mismatch reaches the input as a small voltage. The cascode gate NC of both folded stages is the IBUF node.

Both servo sinks are stacks: equal devices in series on one gate, written XSINK for the top device and XSINK_LOWER_2 and on for the ones under it. The lower devices sit in their linear region by design, so a stack's saturation margin is its top device's, and the benches and the sizer leave the lower ones out of the margin rule.

Design choices
--------------

The currents and levels in this table come from benches/buffer/op.cir at the corners named, run by ``bin/coogm buffer`` on the current commit with the device currents and node levels printed as well.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - part
     - size
     - reason
   * - M5, M6
     - 400 um (buffer 2), 200 um (buffer 1), L 0.5 um
     - 1 uA per finger, gm/ID 28 at typical; VG2 stays at 0.130 V at slow_cold
   * - IBUF and its diodes
     - 1 uA into two stacked 1.75/2 um nMOS diodes
     - the lower diode at its 20 mV of margin at fast_hot (19.97 mV, listed below)
   * - target, sources
     - one M5 finger each; the target's sink 1.75/2 um with a stacked cascode; the source into S2 cascoded by a 40 um pMOS on PCAS
     - each copy runs near its reference's VDS
   * - servo_p pair
     - 56/2.8 um in 8 fingers at 0.25 uA a side
     - 157 um2 a device for the offset
   * - servo_p folds
     - nMOS 8/40 um on NB, 0.72 uA
     - long and at gm/ID 12, so that their threshold mismatch reaches the input scaled by about 1.1, not by their current
   * - servo_p load
     - pMOS 19/6 um in 4 fingers a side, shunt diodes 0.15/5 um
     - wide fingers: a 0.3 um load loses 1.3 % of its current to the kit's 4 nm width mismatch, which no number of repeats averages, since the kit draws it once for an instance
   * - servo_p output
     - drive 0.3/24 um on x, sink of four 0.15/120 um in series on NB
     - about 1.3 nA each, which puts the unity gain at 13 to 22 kHz with 23 pF
   * - servo_shifted followers
     - nMOS 40/8 um in 4 fingers, each on an 8/40 um sink on NB at 0.76 uA (1.16 uA at slow_cold)
     - 320 um2 a device, so that their threshold mismatch adds about 0.3 mV; the shifted inputs sit at 0.39 V (slow_cold) to 1.03 V (fast_hot), leaving the tail 0.17 V of VSD at fast_hot
   * - servo_shifted stage
     - servo_p's pair, folds, cascodes, loads and shunts; drive 0.3/40 um, sink of four 0.15/100 um in series on NB
     - servo_p measured 0.55 mV; the output current, about 1.5 nA, puts the unity gain at 14.7 to 24.8 kHz with 12 pF
   * - C_G
     - 46 units (23 pF) and 24 units (12 pF)
     - in-band gain 2.1 to 3.6 % over its DC value; the area budget's most

Operating point
---------------

From ``bin/coogm buffer`` on netlist/vdiba_biquad.spice of the current commit (benches/buffer/op.cir), IBUF 1 uA. The tables below come from the same run. The nominal copies are 20 uA and 10 uA. The margin is the least VDS minus VDSAT of every device in the bias, both servos and both buffers, with the device that sets it.

.. list-table::
   :header-rows: 1

   * - corner
     - buffer 2 (uA)
     - off copy (%)
     - buffer 1 (uA)
     - off copy (%)
     - source 2 (%)
     - source 1 (%)
     - target (%)
     - servo 2 error (mV)
     - servo 1 error (mV)
     - least margin (mV)
     - IDD (uA)
   * - typical
     - 19.87
     - -0.64
     - 10.42
     - +4.25
     - +0.46
     - +0.36
     - +0.36
     - +0.435
     - -0.017
     - 65.5, servo 2 sink
     - 39.9
   * - slow_hot
     - 19.93
     - -0.35
     - 10.32
     - +3.17
     - +0.40
     - +0.28
     - +0.28
     - +0.378
     - -0.029
     - 3.1, servo 2 sink
     - 39.6
   * - slow_cold
     - 19.38
     - -3.09
     - 10.25
     - +2.49
     - -0.26
     - -0.20
     - -0.19
     - +0.805
     - +0.528
     - -45.7, servo 2 sink
     - 41.5
   * - fast_cold
     - 19.69
     - -1.56
     - 10.71
     - +7.12
     - +0.63
     - +0.46
     - +0.46
     - +0.663
     - -0.053
     - 146.9, servo 2 sink
     - 40.0
   * - fast_hot
     - 20.37
     - +1.84
     - 10.79
     - +7.86
     - +1.60
     - +0.98
     - +0.94
     - -0.061
     - -1.440
     - 19.97, lower IBUF diode
     - 39.5
   * - slow_fast
     - 19.60
     - -2.00
     - 10.45
     - +4.54
     - +0.46
     - +0.33
     - +0.34
     - +0.925
     - +0.452
     - 94.3, servo 2 sink
     - 40.2
   * - fast_slow
     - 20.02
     - +0.11
     - 10.41
     - +4.06
     - +0.45
     - +0.36
     - +0.36
     - +0.164
     - -0.304
     - 36.5, servo 2 sink
     - 39.6

VG2 and VG1 span 0.130 V and 0.259 V at slow_cold to 0.489 V and 0.975 V at fast_hot. IDD counts both buffers, both branches and IBUF itself.

Servo loops and power-up
------------------------

From benches/buffer/loop.cir, which breaks each loop at the servo's sense input, a gate, with 1 TH and injects through 1 F, and from benches/buffer/powerup.cir, which ramps VDD, VREF and IBUF from 0 V in 10 us and gives the last time that the servo error lies more than 1 mV from its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - servo 2 DC gain (dB)
     - UGF (kHz)
     - PM (deg)
     - servo 1 DC gain (dB)
     - UGF (kHz)
     - PM (deg)
     - servo 2 settled (us)
     - servo 1 settled (us)
   * - typical
     - 84.2
     - 18.8
     - 83.7
     - 79.6
     - 20.5
     - 80.7
     - not run
     - not run
   * - slow_hot
     - 81.4
     - 13.3
     - 83.5
     - 81.2
     - 15.2
     - 80.2
     - not run
     - not run
   * - slow_cold
     - 65.4
     - 20.9
     - 83.7
     - 91.1
     - 24.8
     - 79.4
     - 44
     - 57
   * - fast_cold
     - 76.8
     - 19.5
     - 85.9
     - 72.1
     - 22.0
     - 83.2
     - not run
     - not run
   * - fast_hot
     - 61.4
     - 13.2
     - 85.5
     - 55.0
     - 14.7
     - 83.5
     - 95
     - 135
   * - slow_fast
     - 77.1
     - 14.9
     - 85.5
     - 72.8
     - 17.2
     - 82.6
     - not run
     - not run
   * - fast_slow
     - 89.0
     - 22.1
     - 82.0
     - 84.8
     - 22.9
     - 79.4
     - not run
     - not run

Both servos cross unity between 3 and 30 kHz at every corner, 13.2 to 24.8 kHz, against 43 to 155 kHz for the hand-drawn servos that came before. Servo 1's final error at fast_hot is 1.44 mV, so power-up counts settling from the final value rather than from zero. Power-up runs at slow_cold and fast_hot, the corners that bound VG and the z level. At fast_cold, slow_fast and fast_slow its transient stalls on the IBUF node during the ramp, with gear integration and 1e12 ohm on IBUF as well, so ``coogm buffer`` runs it at the two corners only.

Buffer gain
-----------

From benches/buffer/gain.cir with 1.24 pF on each W and Z driven through the hold's 1 F. The band figure is at 2 MHz, and the -3 dB frequency is taken against it.

.. list-table::
   :header-rows: 1

   * - corner
     - buffer 2 at 100 Hz
     - at 2 MHz
     - change (%)
     - -3 dB (MHz)
     - buffer 1 at 100 Hz
     - at 2 MHz
     - change (%)
     - -3 dB (MHz)
   * - typical
     - 0.9952
     - 1.0252
     - +3.02
     - 41.5
     - 0.9761
     - 1.0029
     - +2.74
     - 27.6
   * - slow_hot
     - 0.9946
     - 1.0195
     - +2.51
     - 31.7
     - 0.9809
     - 1.0017
     - +2.12
     - 20.9
   * - slow_cold
     - 0.9943
     - 1.0229
     - +2.88
     - 51.8
     - 0.9811
     - 1.0073
     - +2.68
     - 34.6
   * - fast_cold
     - 0.9956
     - 1.0317
     - +3.63
     - 51.4
     - 0.9656
     - 0.9986
     - +3.42
     - 35.4
   * - fast_hot
     - 0.9962
     - 1.0277
     - +3.16
     - 31.8
     - 0.9660
     - 0.9926
     - +2.76
     - 21.6
   * - slow_fast
     - 0.9954
     - 1.0255
     - +3.02
     - 40.8
     - 0.9744
     - 1.0013
     - +2.75
     - 27.5
   * - fast_slow
     - 0.9950
     - 1.0250
     - +3.01
     - 41.9
     - 0.9776
     - 1.0043
     - +2.73
     - 27.6

Noise and supply step
---------------------

From benches/buffer/noise.cir, integrated at the open W from 10 kHz to 20 MHz. The second copy of each buffer has VG from an ideal source at the first copy's operating point, which gives M5 and M6 alone; the rest is the root of the difference of squares. From benches/buffer/line.cir, a 60 mV VDD step with Z held by a hold that settles in about 10 us, which stands in for the filter loop.

.. list-table::
   :header-rows: 1

   * - corner
     - W2 total (uV)
     - M5 and M6 (uV)
     - rest (uV)
     - W1 total (uV)
     - M5 and M6 (uV)
     - rest (uV)
     - W2 step (mV)
     - settled (us)
     - W1 step (mV)
     - settled (us)
   * - typical
     - 44.3
     - 35.9
     - 25.9
     - 60.6
     - 47.7
     - 37.4
     - 53.2
     - 2.0
     - 60.2
     - 2.3
   * - slow_hot
     - 54.3
     - 47.0
     - 27.1
     - 73.9
     - 61.7
     - 40.8
     - 53.7
     - 2.3
     - 60.1
     - 2.7
   * - slow_cold
     - 37.8
     - 28.5
     - 24.8
     - 52.7
     - 38.2
     - 36.4
     - 52.1
     - 1.6
     - 60.4
     - 1.9
   * - fast_cold
     - 35.1
     - 28.3
     - 20.7
     - 48.3
     - 37.4
     - 30.6
     - 53.1
     - 2.0
     - 60.4
     - 2.2
   * - fast_hot
     - 53.0
     - 46.7
     - 24.9
     - 71.0
     - 60.6
     - 37.0
     - 54.8
     - 3.3
     - 60.1
     - 3.8
   * - slow_fast
     - 42.9
     - 36.2
     - 23.0
     - 58.7
     - 47.6
     - 34.3
     - 53.4
     - 2.2
     - 60.2
     - 2.4
   * - fast_slow
     - 45.4
     - 35.8
     - 27.9
     - 61.9
     - 47.7
     - 39.4
     - 53.0
     - 1.9
     - 60.2
     - 2.1

The bias branches add 21 to 28 uV at the open W2 and 31 to 41 uV at the open W1, against 51 to 95 uV at W1 with the nMOS-input servo 1 before servo_shifted and 127 to 205 uV with the hand-drawn servos. At OUT, where the filter loop suppresses W's noise below f0, the bias group of the noise_lp split is 3.5 to 4.0 uV at the seven corners (doc/noise.rst).

Mismatch at every corner
------------------------

``make mc`` at commit 93441b2 ran 300 samples of signoff's ac_lp bench at each corner of the limits, on the schematic, with seeds 1 to 300, and 300 samples of the op bench at typical, slow_cold and fast_cold. No sample lies outside lp_q or lp_gain_dc at any corner, nor outside lp_f0_nominal at typical, where that row applies.

.. list-table::
   :header-rows: 1

   * - corner
     - Q least (seed)
     - Q greatest (seed)
     - DC gain least, dB (seed)
     - DC gain greatest, dB (seed)
   * - typical
     - 0.6790 (51)
     - 0.7497 (159)
     - -0.2608 (159)
     - -0.2556 (51)
   * - slow_hot
     - 0.6616 (51)
     - 0.7102 (227)
     - -0.3393 (159)
     - -0.3332 (51)
   * - slow_cold
     - 0.6644 (51)
     - 0.7470 (77)
     - -0.2384 (135)
     - -0.2324 (51)
   * - fast_cold
     - 0.6992 (51)
     - 0.7952 (159)
     - -0.2189 (135)
     - -0.2115 (51)
   * - fast_hot
     - 0.6893 (51)
     - 0.7416 (159)
     - -0.4276 (159)
     - -0.3820 (200)
   * - slow_fast
     - 0.6780 (51)
     - 0.7458 (159)
     - -0.2581 (159)
     - -0.2509 (41)
   * - fast_slow
     - 0.6823 (51)
     - 0.7538 (159)
     - -0.2642 (100)
     - -0.2592 (51)

The Q row keeps 0.012 of margin at fast_cold, where the nMOS-input servo 1 before it let 4 samples of 300 pass 0.807, and the DC gain row 0.072 dB at fast_hot. The op bench gave these spreads, one sigma:

.. list-table::
   :header-rows: 1

   * - corner
     - servo 2 offset (mV)
     - servo 1 offset (mV)
     - buffer 2 (% of copy)
     - buffer 1 (% of copy)
     - least buffer 1 (uA, seed)
   * - typical
     - 0.603
     - 0.728
     - 6.66
     - 7.56
     - 7.97 (167)
   * - slow_cold
     - 0.842
     - 0.916
     - 8.41
     - 9.71
     - 7.01 (167)
   * - fast_cold
     - 0.574
     - 0.698
     - 8.39
     - 9.71
     - 7.69 (167)

Both servos stay under 1 mV, and servo 1's figures lie within 4 % of the sizer's predictions of 0.748, 0.950 and 0.713 mV. The buffer currents' spread is the listed miss bias-6.1: at 2.6 to 3.3 % per mV the servos account for about 2 to 3 % of it, and the IBUF bank and the unit copies of M5 and M6 for the rest. Seed 51 gives the least Q at every corner and seed 159 the greatest at five, so the extremes follow the draw rather than the corner.

Rules
-----

tests/buffer.test runs op, loop and gain at the seven corners and holds the rules of the architecture. These rules miss, each a listed miss in tests/misses.txt:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - rule
     - limit
     - misses
   * - buffer current against its copy (buffer-1.2)
     - 5 %
     - buffer 1 at +7.12 % at fast_cold and +7.86 % at fast_hot
   * - servo error (buffer-1.4)
     - 0.5 mV
     - servo 2 at 0.80 mV at slow_cold, 0.66 mV at fast_cold and 0.93 mV at slow_fast; servo 1 at 0.53 mV at slow_cold and 1.44 mV at fast_hot
   * - saturation margin (buffer-1.5)
     - 20 mV
     - servo 2's sink at -45.7 mV at slow_cold and +3.1 mV at slow_hot, the lower IBUF diode at +19.97 mV at fast_hot
   * - servo loop gain (buffer-1.7)
     - 60 dB
     - servo 1 at 55.0 dB at fast_hot

The output sinks are the rule that the kit makes hardest. At slow_cold VG2 sits at 0.130 V. A sink that copies a diode runs at the diode's density, and a diode that keeps 20 mV of margin at fast_hot needs about 1.5 uA per unit W/L at L 2 um, where a copy's VDSAT at slow_cold is 0.11 to 0.125 V. A sink in weak inversion on its own diode (attempt 15 below) kept 28.9 mV at slow_cold, but its diode then fell 87 mV under VDSAT at fast_hot, and the leakage of nA devices at 125 C set servo 2's error to 1.6 mV there.

At fast_hot the gate current of M6 gives VG a conductance that the loop must overcome: 2.4 nS for buffer 1's 10 units at VG1 0.977 V and 2.6 nS for buffer 2's 20 units at VG2 0.489 V, from two op runs 1 mV apart of a lone M6 at those levels (0.34 nS at typical, 0.11 nS at slow_cold for buffer 1). A loop gain of 60 dB then needs an overall transconductance of 2.4 uS into VG1, which with 12 pF is a unity-gain frequency of 32 kHz at fast_hot, and the unity-gain frequency at fast_cold ran about three times that at fast_hot for the nMOS-input fold and runs 1.5 times for servo_shifted. With the landed 12 pF, 60 dB at fast_hot and 30 kHz at fast_cold cannot both hold; attempt 23, at 51 kHz at fast_hot, reached 68 dB there. servo_shifted crosses unity at 14.7 kHz at fast_hot and 22.0 kHz at fast_cold and gains 55.0 dB at fast_hot, which leaves servo 1 an error of 1.44 mV there. Servo 2, with 23 pF, sits at 61.4 dB.

Servo 1's random offset is 0.73 mV one sigma over 300 samples at typical and 0.92 mV at slow_cold (Mismatch at every corner, above), against 7.77 mV for the nMOS-input fold before it, whose fold sources carried 4.5 times the pair's current. Buffer 1's current now spreads 7.6 % of its copy at typical, near buffer 2's 6.7 %: the IBUF bank and the unit copies of M5 and M6 that set both currents, not the servos, dominate that spread.

Buffer 1 runs 2.5 to 7.9 % over its copy in the op, most at fast_cold and fast_hot. T1 sits 0.9 to 1.8 mV under z2 at every corner (v(z2) - v(xbias.t1) printed from benches/buffer/op.cir at the seven corners): the target diode has its VSG across it, while buffer 2's M5, whose density it copies, has VDD - VREF, and buffer 2's own current error moves z2 as well. At about 3 to 4 % per mV, buffer 1 follows. The nMOS fold before this servo had a systematic offset of its own that happened to offset part of this. A target whose diode runs at M5's VSD, for example with its drain held at VREF by a loop, would remove the cause; it is not built.

Attempts
--------

Each attempt of the hand-drawn bias ran the op and loop benches at all seven corners.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - attempt
     - change
     - result
   * - 1
     - pMOS drive in servo_p matched to a 0.25 uA load; nMOS drive in servo_n
     - servo 2 at 85 to 94 dB, UGF 0.43 to 1.2 MHz, PM 28 to 54 degrees; servo 1 errors 0.5 to 4.6 mV, 55.7 dB at fast_hot
   * - 2
     - servo_p tail 0.2 uA and load at L 4 um; servo_n output through a current divider
     - servo 2 PM 32 to 54 degrees; servo 1 with its loop sign inverted, then mended by swapping its inputs
   * - 3
     - servo_p load at L 1 um
     - servo 2 PM 76 to 88 degrees and 69 to 84 dB; servo 1 at 57.6 to 66 dB with errors up to 9 mV
   * - 4
     - servo_n branch current 0.05 uA
     - servo 1 at 61 to 102 dB with PM down to -1 degree at fast_cold
   * - 5
     - servo_n branch 0.15 uA, loads and stage at L 2 um
     - servo 1 at 51 dB and 2.95 mV at fast_hot, its load 67 mV out of saturation there
   * - 6
     - servo_p load as 27 and then 36 repeats of its drive device
     - servo 2 errors under 0.35 mV at every corner, PM 63 to 88 degrees with C_G at 23 pF
   * - 7
     - servo_n sink gated by NB at 15, 40 and 80 um
     - the sink's current spread 2:1 over the corners against the load's, errors up to 1.5 mV
   * - 8
     - servo_n sink gated by the load diode d, divider of repeated units
     - sink over load current 0.240 to 0.262 over the corners in an op run that printed both; errors under 0.4 mV where the loads stay saturated
   * - 9
     - a sweep of servo_n's load count, sink length, divider and tail (17 points)
     - three 0.15/8 um loads, a 100 um sink, 1:32 and a 0.6 um tail meet every servo 1 rule
   * - 10
     - NB diodes at 2/2, 1.5/2 and 1.75/2 um
     - 1.75/2 um keeps 20 mV at fast_hot and the copies within 2 %; denser lines push servo 2's sink further under
   * - 11
     - servo_p with its pair at 0.25 uA a side, long fold sinks and shunt diodes
     - noise beyond M5 and M6 at the open W2 from 146 to 410 uV down to 48 to 54 uV, with every servo 2 rule met

The generated bias took these further attempts for the unity-gain window and the offset, each run with the op and loop benches at the seven corners, or with the sizer's model where the table says so:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - attempt
     - change
     - result
   * - 12
     - servo_p: pair 40/2 um, folds 4/16 um, loads 90 repeats of 0.3/6 um, drive 0.3/24 um, sink of four 0.15/120 um in series
     - unity 13.7 to 25.6 kHz, PM 79 to 85 degrees, 61.7 to 89.7 dB; error 0.67 mV at fast_hot
   * - 13
     - the same with folds 4/26 um and the drive at one load finger
     - unity 30 to 72 kHz, PM 43 to 75 degrees, the load diode 44 mV under VDSAT at fast_hot as the branch current fell to 45 nA
   * - 14
     - attempt 12 with the sink on a copy of the load diode's finger into a stack diode in weak inversion
     - sink margin 2.5 mV at slow_cold; at fast_hot the copy carried 0.75 nA against 2.1 nA in the drive, error 0.83 mV
   * - 15
     - the sink on its own weak-inversion diode, 0.2/40 um, fed from T1
     - sink margin 28.9 mV at slow_cold; diode 87 mV under VDSAT and error 1.6 mV at fast_hot
   * - 16
     - attempt 12 with the pair 56/2.8 um, folds 8/40 um and the load as 19/6 um fingers (sizer's model)
     - offset sigma 0.44 to 0.82 mV, unity 12.7 to 21.4 kHz; kept
   * - 17
     - servo_n: pair 6/24 um, folds 43/4 um, loads 0.6/60 um, divider 8
     - PM under 16 degrees at every corner: the 0.6/60 um stage put a second pole under 10 kHz
   * - 18
     - servo_n as a single folded stage, output on x
     - 11 to 57 dB, the pair out of saturation at fast_hot
   * - 19
     - servo_n with shunt diodes and stage 0.15/15 um, divider 6
     - unity 5.8 to 18 kHz, 30 to 52 dB, errors 2.4 to 10.7 mV
   * - 20
     - servo_n as a mirror of servo_p: nMOS pair, pMOS folds on their own diode, nMOS loads, nMOS drive, pMOS pull-up
     - at fast_hot the loop railed: the pull-up's 4 nA fell under the drive's leakage
   * - 21
     - the landed servo_n with the divider at 160 and the sink a stack of five
     - unity 10 to 34 kHz, 51.5 to 79 dB
   * - 22
     - divider 50 to 72, drive 0.15/3 um, sink of six or seven 100 or 110 um devices
     - 66 and six of 110 um: unity 9.0 to 28.0 kHz; kept. Seven devices and dividers of 62 and 72 stalled the power-up transient at slow_cold
   * - 23
     - servo_n with pair 4/16 um, folds 52/4 um on T1 at 0.33 uA, loads 1.2/75 um, stage 0.3/15 um, divider 16, sink of five 0.15/100 um
     - offset sigma 1.33 mV in the model at typical; unity 37 to 104 kHz, PM 35 to 57 degrees, 55 to 87 dB, error 1.7 mV at fast_hot
   * - 24
     - attempt 23 with the tail at 86 nA, folds 28/8 um, loads 0.6/75 um, divider 8
     - offset sigma 1.04 mV; unity 28 to 103 kHz, PM 12 to 56 degrees; the pair 67 mV under VDSAT at fast_hot
   * - 25
     - attempt 24 with shunt diodes 0.15/37 um, divider 2, a 0.15/125 um sink
     - unity 3.4 to 21 kHz, PM 84 to 89 degrees, but 44 to 64 dB, errors up to 5.5 mV, the pair and loads out of saturation at fast_hot, and the power-up stalled
   * - 26
     - servo_n with pair 3/16 um, folds 52/4 um, cascodes 3.3/0.5 um, loads 1.2/40 um with shunts of two 0.15/40 um in series, stage 0.3/15 um, divider 9, sink of three 0.15/90 um
     - offset sigma 1.80 mV in the model; unity 7 to 22 kHz, PM 85 to 87 degrees, 51.5 to 68.9 dB, errors 0.74 to 2.77 mV, sink 3.7 mV under VDSAT at slow_cold
   * - 27
     - attempt 26 with pair 4/21 um, folds 52/8 um at 0.27 uA, cascodes 2/0.5 um, divider units 0.6/3 um and drive 0.6/12 um
     - offset sigma 0.83 mV in the model; unity 5.9 to 15.9 kHz, PM 83 to 87 degrees, 66 to 74 dB but 48.9 dB at fast_hot, errors -0.84 to -2.9 mV, the pair, load diode and shunts out of saturation at fast_hot
   * - 28
     - attempt 27 with the stage 0.8/40 um, divider 5 and a sink of four 0.15/40 um, all at the loads' length
     - offset sigma 0.81 mV; unity 10.5 to 26.4 kHz, PM 71 to 73 degrees, 70 to 76 dB but 52.7 dB at fast_hot; errors from +1.42 mV at slow_cold to -2.54 mV at fast_hot; the same devices out of saturation at fast_hot
   * - 29
     - loads 0.6/60 um at the landed density, shunts 0.15/60 um, divider of 0.6/12 um units, sink of eight 0.15/60 um
     - offset sigma 1.01 mV; unity 3.0 to 7.2 kHz, 42.6 to 69 dB, errors +2.3 mV at slow_cold and -3.8 mV at fast_hot; power-up stalled

Attempts 27 and 28 show that a first stage of large pair and fold areas, folds at 1.6 times the pair's current and wide loads brings servo 1's offset under 1 mV in the model. At the lower branch current the loads and shunts fall into weak inversion, which at fast_hot puts the diodes under VDSAT and lets the errors follow the corner, so none of them was kept.

Servo 1 then took its inputs through nMOS followers into servo_p's stage. These attempts ran the op and loop benches at the seven corners, and 30 samples of the op bench at typical where the table gives an offset:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - attempt
     - change
     - result
   * - 30
     - followers 40/8 um on 7/16 um sinks on NB, servo_p's stage with drive 0.3/48 um and a sink of four 0.15/120 um
     - unity 12.4 to 21 kHz, 53.5 dB and an error of -1.57 mV at fast_hot
   * - 31
     - drive 0.3/34 um, sink of four 0.15/85 um
     - unity 17.4 to 29.1 kHz, too near the window's top at fast_cold; 56.4 dB at fast_hot
   * - 32
     - a sink that mirrors the drive, a pMOS copy on x into an nMOS diode, to centre x over the corners
     - the narrow diode's threshold falls near zero at ff and 125 C, and it lost its 20 mV margin at the hot corners
   * - 33
     - the bank's diodes at 3.5/4 um for the copies' spread
     - buffer 1's spread 4.7 % and buffer 2's 5.3 % of the copies, but the lower IBUF diode under its 20 mV at fast_hot
   * - 34
     - drive 0.3/40 um, sink of four 0.15/100 um
     - unity 14.9 to 24.8 kHz, 55.0 dB at fast_hot; offset 0.68 mV over 30 samples; the 7/16 um sinks carry 1.38 uA each at typical and 1.92 uA at slow_cold, 2.2 uA over the landed bias
   * - 35
     - sinks of 8/40 um, as long as the folds
     - 0.76 uA each at typical, offset 0.65 mV over 30 samples and 0.83 mV at slow_cold, servo 1's tail 29 mV over VDSAT at fast_hot; kept

Second opinions
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - figure
     - second opinion, typical
     - result
   * - buffer current
     - a lone M6 at the op's VGS and VDS (tests/buffer.test 6.1)
     - 19.8785 uA against 19.8787 uA
   * - noise at W
     - 4 k T gamma (gm5 + gm6) / g_W squared over the band and the W pole on 1.24 pF, gamma from the device table (6.2)
     - 36.3 uV against 35.9 uV from .noise
   * - phase margin
     - the 10 to 90 % rise of S2 after a 1 mV step of VREF (benches/buffer/servo_step.cir) against a two-pole loop with the UGF and PM of the loop bench (6.3)
     - 17.9 us against 16.5 us, no overshoot against a damping of 1.50

tests/bias.test holds the sizer's predictions of the bias against these benches (doc/sizer.rst). tests/faults/buffer_servo_inverted.patch swaps servo 2's inputs on a copy of netlist/vdiba_biquad.spice, and test 5.1 requires the op rules to miss.

Running the benches
-------------------

``bin/coogm buffer [-benches NAMES] [-corners NAMES] [-out FOLDER] [-jobs N]``, where NAMES is a list as for ``coogm characterise``, writes one folder per bench and corner under build/buffer, copies the kit's .spiceinit, the benches and netlist/vdiba_biquad.spice there, adds every device's margin line to op.cir's run and runs ngspice with one thread, as many at a time as there are cores. It prints every figure, every rule at every corner and the worst corner of each rule, and exits 1 when a rule misses. ``make buffer`` runs the benches at the seven corners of the limits, power-up at slow_cold and fast_hot only; ``bin/coogm buffer`` with every bench took 24 s on eight cores on the netlist of the current commit. With seeds, ``coogm::buffer::run`` runs a bench once per seed with the kit's mismatch section, the seed written as ``.option seed=N`` and as ``set rndseed=N``.
