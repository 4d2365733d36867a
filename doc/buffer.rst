Inverting buffers and their bias
================================

Each VDIBA ends in an inverting buffer: a pMOS common-source device M5 (source VDD, gate Z, drain W) over a matched pMOS M6 (source W, gate VG, drain VSS), each in its own n-well tied to its source. M6 carries the buffer's current, which VG sets, and from W it looks like a conductance gm6, so the gain W/Z is gm5 / (gm6 + gds5 + gds6), a little under 1. Buffer 2 drives OUT and buffer 1 drives A1's w1.

VG is held by a servo around a replica of one M6 finger. The replica's source S is fed from VDD by a pMOS copy of the bias current, and the servo drives VG until S sits at a target: VREF for buffer 2, whose W is held at VREF by the filter loop, and T1 for buffer 1, whose W follows z2. T1 is the drain of a pMOS diode that is one M5 finger at buffer 2's current density, so it reproduces z2's level. M6 then carries the replica's current times its finger count. A MIM capacitor C_G from VG to VSS sets the servo's dominant pole and holds VG in band.

The netlist is netlist/buffer.spice, written by hand for the default target. The sizer replaces it with a generated one.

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
     - VDD VSS TARGET SENSE S VG NB NC T1 PCAS, parameter units
     - source copied from T1 and cascoded from PCAS, replica, servo_p, C_G of units cmim cells
   * - buffer_branch_1
     - VDD VSS TARGET SENSE S VG NB T1 PCAS, parameter units
     - source copied from T1 at T1's own VDS, replica, servo_n, C_G
   * - servo_p
     - VDD VSS PLUS MINUS OUT NB NC TP
     - pMOS pair folded into nMOS cascodes, pMOS mirror load, pMOS drive and an nMOS sink of a few nA at VG
   * - servo_n
     - VDD VSS PLUS MINUS OUT NB PCAS TP
     - nMOS pair folded into pMOS cascodes, nMOS mirror load, and an output stage whose current is divided by ten in a pMOS mirror

SENSE is the servo's input and S the replica's source. buffer_bias ties them. The loop bench breaks them apart.

Design choices
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - part
     - size
     - reason
   * - M5, M6
     - 400 um (buffer 2), 200 um (buffer 1), L 0.5 um
     - 1 uA per finger, gm/ID 28 at typical, gm 576 uA/V and 288 uA/V; VG2 stays at 0.129 V at slow_cold
   * - IBUF
     - 1 uA
     - every replica, source and target carries one IBUF
   * - target and its sink
     - one M5 finger; nMOS 2/2 um with a stacked cascode
     - T1 at 0.67 V or more, so the cascoded sink has room; its bottom device sits at NB's VDS
   * - source into S1
     - one M5 finger, gate T1
     - S1 is held at T1, so the copy runs at its reference's VDS
   * - source into S2
     - one M5 finger, gate T1, cascoded by a 40 um pMOS on PCAS
     - the cascode's source sits at T1, so the copy runs at its reference's VDS within a few mV
   * - C_G
     - 40 units (20 pF) and 20 units (10 pF)
     - C_gw / (C_gw + C_G) near 0.037, in-band gain 3 to 5 % over its DC value

Operating point
---------------

From ``bin/coogm buffer`` on this netlist (benches/buffer/op.cir), IBUF 1 uA. The nominal copies are 20 uA and 10 uA. The margin is the least VDS minus VDSAT of every device in the bias, both servos and both buffers, with the device that sets it.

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
     - 20.15
     - +0.73
     - 10.15
     - +1.53
     - +0.85
     - +0.45
     - +0.46
     - +0.092
     - +0.490
     - 116.3, servo 2 sink
     - 37.0
   * - slow_hot
     - 20.18
     - +0.89
     - 9.88
     - -1.16
     - +0.82
     - +0.35
     - +0.37
     - +0.005
     - +1.438
     - 68.9, servo 2 sink
     - 36.8
   * - slow_cold
     - 20.11
     - +0.53
     - 9.77
     - -2.28
     - +0.02
     - -0.17
     - -0.16
     - -0.113
     - +0.836
     - -3.3, servo 2 sink
     - 36.3
   * - fast_cold
     - 19.96
     - -0.19
     - 10.53
     - +5.34
     - +1.06
     - +0.60
     - +0.60
     - +0.401
     - +0.105
     - 118.3, servo 1 load x
     - 37.4
   * - fast_hot
     - 20.00
     - -0.02
     - 10.04
     - +0.44
     - +2.50
     - +1.16
     - +1.25
     - +1.207
     - +2.947
     - -66.7, servo 1 load x
     - 37.1
   * - slow_fast
     - 19.98
     - -0.09
     - 10.07
     - +0.74
     - +0.84
     - +0.41
     - +0.42
     - +0.382
     - +1.120
     - 142.1, servo 1 load x
     - 36.7
   * - fast_slow
     - 20.26
     - +1.29
     - 10.22
     - +2.16
     - +0.85
     - +0.49
     - +0.49
     - -0.103
     - +0.020
     - 86.5, servo 2 sink
     - 37.3

VG2, VG1 and z2 span 0.129 V, 0.259 V and 0.669 V at slow_cold to 0.489 V, 0.979 V and 1.149 V at fast_hot. IDD counts both buffers, both branches and IBUF itself.

Servo loops and power-up
------------------------

From benches/buffer/loop.cir, which breaks each loop at the servo's sense input, a gate, with 1 TH and injects through 1 F, and from benches/buffer/powerup.cir, which ramps VDD, VREF and IBUF from 0 V in 10 us and gives the last time that the servo error exceeds 1 mV.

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
     - 83.8
     - 173
     - 79.0
     - 76.9
     - 157
     - 84.3
     - 14
     - 16
   * - slow_hot
     - 80.9
     - 78
     - 83.9
     - 72.7
     - 55
     - 88.0
     - 19
     - 21
   * - slow_cold
     - 73.4
     - 208
     - 75.7
     - 72.3
     - 91
     - 87.0
     - 12
     - 15
   * - fast_cold
     - 83.5
     - 300
     - 76.9
     - 81.2
     - 490
     - 70.8
     - 11
     - 13
   * - fast_hot
     - 69.1
     - 60
     - 87.9
     - 51.2
     - 20
     - 90.0
     - 19
     - 23
   * - slow_fast
     - 82.5
     - 144
     - 81.3
     - 75.6
     - 130
     - 85.6
     - 12
     - 15
   * - fast_slow
     - 84.0
     - 201
     - 76.9
     - 77.9
     - 197
     - 82.2
     - 15
     - 17

Both servos come up from 0 V to the operating point of the op bench at every corner, with no second state. Their final errors are those of the op bench.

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
     - 0.9950
     - 1.0314
     - +3.66
     - 41.7
     - 0.9764
     - 1.0106
     - +3.50
     - 26.7
   * - slow_hot
     - 0.9945
     - 1.0241
     - +2.97
     - 31.9
     - 0.9814
     - 1.0072
     - +2.63
     - 20.0
   * - slow_cold
     - 0.9941
     - 1.0290
     - +3.51
     - 53.1
     - 0.9815
     - 1.0139
     - +3.30
     - 33.0
   * - fast_cold
     - 0.9952
     - 1.0410
     - +4.61
     - 51.5
     - 0.9656
     - 1.0122
     - +4.83
     - 34.3
   * - fast_hot
     - 0.9956
     - 1.0334
     - +3.79
     - 31.1
     - 0.9670
     - 0.9992
     - +3.33
     - 20.1
   * - slow_fast
     - 0.9951
     - 1.0315
     - +3.66
     - 41.3
     - 0.9748
     - 1.0088
     - +3.49
     - 26.4
   * - fast_slow
     - 0.9949
     - 1.0313
     - +3.65
     - 42.1
     - 0.9778
     - 1.0123
     - +3.52
     - 26.9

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
     - 179.2
     - 35.8
     - 175.6
     - 207.6
     - 48.1
     - 202.0
     - 53.4
     - 2
     - 97.4
     - 2
   * - slow_hot
     - 176.5
     - 46.8
     - 170.2
     - 205.8
     - 62.4
     - 196.1
     - 53.9
     - 2
     - 69.5
     - 2
   * - slow_cold
     - 148.8
     - 28.1
     - 146.1
     - 210.5
     - 38.8
     - 206.9
     - 52.3
     - 2
     - 72.4
     - 2
   * - fast_cold
     - 172.9
     - 28.2
     - 170.6
     - 216.3
     - 37.6
     - 213.0
     - 53.4
     - 2
     - 119.3
     - 2
   * - fast_hot
     - 161.9
     - 47.1
     - 154.9
     - 104.2
     - 61.9
     - 83.8
     - 55.1
     - 3
     - 105.6
     - 3
   * - slow_fast
     - 162.9
     - 35.9
     - 158.9
     - 211.5
     - 48.2
     - 205.9
     - 53.6
     - 2
     - 97.3
     - 2
   * - fast_slow
     - 195.1
     - 35.6
     - 191.8
     - 208.1
     - 48.0
     - 202.5
     - 53.3
     - 2
     - 98.0
     - 2

The bias branches add 146 to 192 uV at the open W2 and 84 to 213 uV at the open W1, against 32 uV in the architecture's probe, because both servos cross unity at 20 to 490 kHz rather than near 25 kHz. How much of it reaches OUT, where the filter loop suppresses W's noise below f0, is for the noise model and the biquad's noise bench, which are not built.

Rules
-----

tests/buffer.test runs op, loop and gain at the seven corners and holds the rules of the architecture. These misses remain, each listed in tests/misses.txt:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - rule
     - limit
     - misses
   * - buffer within its copy
     - 5 %
     - buffer 1 at +5.34 % at fast_cold, where z2 sits 1.3 mV above T1 because M5 of buffer 2 runs at a larger VDS than the target diode
   * - IBUF copy within IBUF
     - 2 %
     - source into S2 at +2.50 % at fast_hot
   * - servo error
     - 0.5 mV
     - servo 1 at slow_cold 0.84, slow_hot 1.44, slow_fast 1.12 and fast_hot 2.95 mV; servo 2 at fast_hot 1.21 mV
   * - saturation margin
     - 20 mV
     - servo 2's output sink at -3.3 mV at slow_cold; servo 1's mirror load at -66.7 mV at fast_hot
   * - servo loop gain
     - 60 dB
     - servo 1 at 51.2 dB at fast_hot, where its load leaves saturation

The gain in band (5 %) and the phase margin (60 degrees) are met at every corner.

Servo 2's output sink is the rule that the kit makes hardest. At slow_cold VG2 sits at 0.129 V, and an nMOS that copies a diode's current must run at the diode's density. A diode that keeps 20 mV of margin at fast_hot needs about 1.5 uA per unit W/L at L 2 um, and at that density the copy's VDSAT at slow_cold is 0.11 to 0.125 V. A copy short enough to stay under 0.109 V there needs at least 0.15 uA at the kit's least width, which puts the servo's unity-gain frequency above 1 MHz with 20 pF on VG.

Attempts, each at all seven corners with the op and loop benches:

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
     - servo_n branch current 0.15 uA, loads and stage at L 2 um (the netlist as committed)
     - the tables above
   * - 6
     - servo_n loads and stage at L 4 um
     - fast_hot worse: 47.1 dB, error 9.5 mV, load margin -101 mV
   * - sink
     - servo 2's sink at L 20 um and 40 um from NB; long sinks at 4 to 40 um from a short diode line
     - +4 mV and -3 mV at slow_cold; VDSAT 0.123 to 0.153 V at slow_cold for the long sinks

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
     - 20.1461 uA against 20.1458 uA
   * - noise at W
     - 4 k T gamma (gm5 + gm6) / g_W squared over the band and the W pole on 1.24 pF, gamma from the device table (6.2)
     - 36.1 uV against 35.8 uV from .noise
   * - phase margin
     - the 10 to 90 % rise of S2 after a 1 mV step of VREF (benches/buffer/servo_step.cir) against a two-pole loop from the UGF and PM (6.3)
     - 1.09 us against 1.64 us, a listed miss: the loop has more poles than the model

tests/faults/buffer_servo_inverted.patch swaps servo 2's inputs on a copy of the netlist, and test 5.1 requires the op rules to miss.

Running the benches
-------------------

``bin/coogm buffer [-benches NAMES] [-corners NAMES] [-out FOLDER] [-jobs N]`` writes one folder per bench and corner under build/buffer, copies the kit's .spiceinit, the benches and the netlist there, adds every device's margin line to op.cir's run and runs ngspice with one thread, as many at a time as there are cores. It prints every figure, every rule at every corner and the worst corner of each rule, and exits 1 when a rule misses. ``make buffer`` runs all six benches at the seven corners of the limits, which takes about 30 s on eight cores.
