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
     - VDD VSS PLUS MINUS OUT NB NC TP, parameter sink_length
     - pMOS pair folded into nMOS cascodes, a pMOS mirror load with a shunt diode on each side, a pMOS drive and an nMOS sink at VG
   * - servo_n
     - VDD VSS PLUS MINUS OUT NB PCAS TP, parameter sink_length
     - nMOS pair folded into pMOS cascodes, an nMOS mirror load, and a push-pull output: the drive's current divided by 32 in a pMOS mirror, the sink's gate on the load diode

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
     - 1 uA per finger, gm/ID 28 at typical, gm 576 uA/V for buffer 2 in the noise bench's op at typical; VG2 stays at 0.129 V at slow_cold
   * - IBUF and its diodes
     - 1 uA into two stacked 1.75/2 um nMOS diodes
     - 20 mV of margin for the lower diode at fast_hot, which 2/2 um missed by 7 mV
   * - target and its sink
     - one M5 finger; nMOS 1.75/2 um with a stacked cascode
     - T1 at 0.67 V or more, so the cascoded sink has room; its bottom device sits at NB's VDS
   * - source into S1
     - one M5 finger, gate T1
     - S1 is held at T1, so the copy runs at its reference's VDS
   * - source into S2
     - one M5 finger, gate T1, cascoded by a 40 um pMOS on PCAS
     - the cascode's source sits near T1, so the copy runs near its reference's VDS
   * - servo_p
     - pair 40/1 um at 0.25 uA a side, load 90 units of 0.15/3 um, drive one unit, sink 0.15/120 um
     - the drive matches its load, so x rests at d; the shunts set the first stage's gain; the sink near 5 nA keeps the pole on C_G dominant
   * - servo_n
     - pair 1/4 um at 0.1 uA a side, loads 3 units of 0.15/8 um at 0.2 uA, divider 1:32, sink 0.15/100 um
     - the sink follows the load diode within 4 % over the corners, so x rests at d; loads at 0.2 uA keep 20 mV as diodes at fast_hot
   * - C_G
     - 46 units (23 pF) and 24 units (12 pF)
     - in-band gain 2 to 4 % over its DC value

Operating point
---------------

From ``bin/coogm buffer`` on the netlist of commit bbfb439 (benches/buffer/op.cir), IBUF 1 uA. The tables below come from the same run. The nominal copies are 20 uA and 10 uA. The margin is the least VDS minus VDSAT of every device in the bias, both servos and both buffers, with the device that sets it.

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
     - 20.14
     - +0.72
     - 10.33
     - +3.33
     - +0.51
     - +0.41
     - +0.40
     - -0.022
     - -0.150
     - 103.0, servo 2 sink
     - 39.2
   * - slow_hot
     - 20.05
     - +0.23
     - 10.33
     - +3.30
     - +0.42
     - +0.31
     - +0.30
     - +0.119
     - -0.334
     - 52.6, servo 2 sink
     - 39.1
   * - slow_cold
     - 19.79
     - -1.05
     - 10.42
     - +4.22
     - -0.25
     - -0.17
     - -0.18
     - +0.244
     - -0.482
     - -19.2, servo 2 sink
     - 39.2
   * - fast_cold
     - 20.32
     - +1.62
     - 10.38
     - +3.81
     - +0.72
     - +0.55
     - +0.55
     - -0.187
     - -0.019
     - 161.3, servo 1 load d
     - 39.4
   * - fast_hot
     - 20.57
     - +2.83
     - 10.36
     - +3.57
     - +1.77
     - +1.11
     - +1.11
     - -0.434
     - +0.124
     - 20.1, bank reference
     - 39.5
   * - slow_fast
     - 20.09
     - +0.44
     - 10.42
     - +4.19
     - +0.49
     - +0.37
     - +0.37
     - +0.073
     - -0.270
     - 131.2, servo 2 sink
     - 39.3
   * - fast_slow
     - 20.20
     - +1.01
     - 10.25
     - +2.53
     - +0.53
     - +0.44
     - +0.44
     - -0.121
     - -0.050
     - 74.6, servo 2 sink
     - 39.0

VG2, VG1 and z2 span 0.129 V, 0.258 V and 0.669 V at slow_cold to 0.488 V, 0.977 V and 1.148 V at fast_hot. IDD counts both buffers, both branches and IBUF itself.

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
     - 86.0
     - 70
     - 83.1
     - 75.3
     - 101
     - 67.7
     - 23
     - 40
   * - slow_hot
     - 84.5
     - 43
     - 83.6
     - 72.2
     - 60
     - 74.2
     - 29
     - 81
   * - slow_cold
     - 65.8
     - 72
     - 84.2
     - 63.7
     - 107
     - 66.8
     - 19
     - 30
   * - fast_cold
     - 84.2
     - 105
     - 83.2
     - 77.4
     - 155
     - 60.9
     - 22
     - 29
   * - fast_hot
     - 72.0
     - 51
     - 84.5
     - 61.0
     - 45
     - 83.6
     - 31
     - 58
   * - slow_fast
     - 84.2
     - 67
     - 83.3
     - 74.3
     - 101
     - 66.6
     - 23
     - 45
   * - fast_slow
     - 86.1
     - 72
     - 83.1
     - 75.9
     - 100
     - 68.8
     - 22
     - 36

Both servos come up from 0 V to the operating point of the op bench at every corner, with no second state. Their final errors, 0.02 to 0.48 mV, are those of the op bench.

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
     - 1.0257
     - +3.08
     - 41.9
     - 0.9761
     - 1.0033
     - +2.78
     - 27.3
   * - slow_hot
     - 0.9945
     - 1.0197
     - +2.53
     - 31.9
     - 0.9809
     - 1.0019
     - +2.14
     - 20.9
   * - slow_cold
     - 0.9942
     - 1.0234
     - +2.94
     - 52.6
     - 0.9809
     - 1.0077
     - +2.73
     - 35.1
   * - fast_cold
     - 0.9952
     - 1.0328
     - +3.78
     - 52.7
     - 0.9659
     - 0.9996
     - +3.49
     - 34.4
   * - fast_hot
     - 0.9956
     - 1.0280
     - +3.26
     - 32.1
     - 0.9664
     - 0.9933
     - +2.78
     - 20.8
   * - slow_fast
     - 0.9951
     - 1.0259
     - +3.10
     - 41.7
     - 0.9743
     - 1.0017
     - +2.81
     - 27.4
   * - fast_slow
     - 0.9950
     - 1.0254
     - +3.06
     - 42.2
     - 0.9778
     - 1.0047
     - +2.75
     - 27.3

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
     - 63.3
     - 35.8
     - 52.2
     - 184.1
     - 47.8
     - 177.8
     - 53.2
     - 2
     - 63.4
     - 4
   * - slow_hot
     - 71.9
     - 46.9
     - 54.4
     - 208.3
     - 61.6
     - 199.0
     - 53.7
     - 2
     - 61.2
     - 8
   * - slow_cold
     - 55.3
     - 28.2
     - 47.5
     - 208.3
     - 37.9
     - 204.8
     - 52.1
     - 2
     - 62.0
     - 5
   * - fast_cold
     - 55.8
     - 28.0
     - 48.3
     - 153.8
     - 37.8
     - 149.1
     - 53.0
     - 2
     - 64.5
     - 2
   * - fast_hot
     - 71.3
     - 46.6
     - 53.9
     - 141.4
     - 61.3
     - 127.4
     - 54.8
     - 3
     - 62.2
     - 4
   * - slow_fast
     - 63.2
     - 35.8
     - 52.1
     - 193.8
     - 47.7
     - 187.9
     - 53.3
     - 2
     - 63.3
     - 4
   * - fast_slow
     - 63.2
     - 35.7
     - 52.2
     - 174.8
     - 47.9
     - 168.1
     - 53.0
     - 2
     - 63.5
     - 4

The bias branches add 48 to 54 uV at the open W2 and 127 to 205 uV at the open W1, against 32 uV in the architecture's probe. Buffer 1's share comes from servo_n, whose pair runs at 0.1 uA a side against 0.7 uA in its fold sources and crosses unity at 45 to 155 kHz. How much of it reaches OUT, where the filter loop suppresses W's noise below f0, is for the noise model and the biquad's noise bench, which are not built.

Rules
-----

tests/buffer.test runs op, loop and gain at the seven corners and holds the rules of the architecture. Every rule is met at every corner except one, listed in tests/misses.txt:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - rule
     - limit
     - misses
   * - saturation margin
     - 20 mV
     - the output sinks at VG at slow_cold: servo 2's at -19.2 mV (VG2 0.129 V), servo 1's at +10.6 mV (VG1 0.258 V)

The worst figures of the rules that are met: buffer 1 at +4.22 % of its copy at slow_cold, the source into S2 at +1.77 % at fast_hot, servo 1's error at -0.482 mV at slow_cold, servo 1's loop gain at 61.0 dB at fast_hot, servo 1's phase margin at 60.9 degrees at fast_cold, and the in-band gain at +3.8 % at fast_cold.

The output sinks are the rule that the kit makes hardest. At slow_cold VG2 sits at 0.129 V. A sink that copies a diode runs at the diode's density, and a diode that keeps 20 mV of margin at fast_hot needs about 1.5 uA per unit W/L at L 2 um, where a copy's VDSAT at slow_cold is 0.11 to 0.125 V. A copy short enough to stay under 0.109 V needs at least 0.15 uA at the kit's least width, which puts the servo's unity-gain frequency above 1 MHz with 23 pF on VG. Long sinks carry the few nA that a low unity-gain frequency needs, and their VDSAT at slow_cold rises with length (0.123 V at 4 um to 0.153 V at 40 um from a 0.5 um diode line).

Attempts
--------

Each attempt ran the op and loop benches at all seven corners.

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
     - 20.1449 uA against 20.1445 uA
   * - noise at W
     - 4 k T gamma (gm5 + gm6) / g_W squared over the band and the W pole on 1.24 pF, gamma from the device table (6.2)
     - 36.1 uV against 35.8 uV from .noise
   * - phase margin
     - the 10 to 90 % rise of S2 after a 1 mV step of VREF (benches/buffer/servo_step.cir) against a two-pole loop with the UGF and PM of the loop bench (6.3)
     - 4.80 us against 4.38 us, no overshoot against a damping of 1.44

tests/faults/buffer_servo_inverted.patch swaps servo 2's inputs on a copy of the netlist, and test 5.1 requires the op rules to miss.

Running the benches
-------------------

``bin/coogm buffer [-benches NAMES] [-corners NAMES] [-out FOLDER] [-jobs N]``, where NAMES is a list as for ``coogm characterise``, writes one folder per bench and corner under build/buffer, copies the kit's .spiceinit, the benches and the netlist there, adds every device's margin line to op.cir's run and runs ngspice with one thread, as many at a time as there are cores. It prints every figure, every rule at every corner and the worst corner of each rule, and exits 1 when a rule misses. ``make buffer`` runs all six benches at the seven corners of the limits, which takes about 30 s on eight cores.

The benches hold Z with behavioural sources. op, loop, gain and noise use a DC hold through 1 MOhm and 1 F with a tanh gain of 1e4, which keeps W within 0.1 mV; a gain of 200 left W 2 mV off and moved M6 by 6 %. The transient benches use a hold that settles in about 10 us, since the DC hold's steep tanh forced steps of a few ps once W crossed it. Nodesets for S1, S2 and T1 keep the operating point off a false solution with buffer 1 at 3.4 mA, which one sizing reached at typical without them.
