VDIBA sizer
===========

``coogm size`` sizes one VDIBA, the OTA and the inverting buffer's M5 and M6, from a gm target for the OTA and one for each buffer, and predicts its operating point at every corner of the limits from the device tables. ``coogm netlist`` writes the sized cell. The same OTA serves as A1, with its inputs at VREF, and as A2, with its inputs at the z level, so every corner is evaluated in both places, with the buffers at 20 units (buffer 2, on OUT) and 10 units (buffer 1, on w1) and the hand-written buffer bias of netlist/buffer.spice.

Running
-------

::

    make sizing netlist
    bin/coogm size [-spec FILE] [-out FILE] [-limits FILE] [-corners NAMES] [-tables FOLDER]
    bin/coogm netlist [-sizing FILE] [-out FOLDER]
    make netlist-copy

The spec is ``specs/vdiba.tcl``, a Tcl script that sets a dict named ``spec``. It runs in a safe interpreter, and a missing key, a value that is not a positive number or a script error stops the sizer with the file's name. The sizing goes to ``build/sizing/vdiba.tcl`` as a Tcl dict under a line that names its generator. ``coogm netlist`` writes ``build/netlist/vdiba.spice`` and ``build/netlist/gm_ota.sp``. Their committed copies, ``netlist/vdiba.spice`` and ``benches/gm_ota.sp``, are renewed by ``make netlist-copy`` and held equal to a fresh build by signoff's ``[[rebuilt]]`` entries.

================  ==========================================================
spec key          meaning
================  ==========================================================
ota.gm            the OTA's transconductance at typical, 133.3 uA/V
buffers           gm of each buffer at typical, 560 and 280 uA/V
f0                the frequency at which beta is also given, 2 MHz
supply_current    the supply-current limit, 150 uA
loads             capacitance on OUT and on w1 besides the OTA gates
bias              IBUF, the replica's finger, the two C_G and the bias's own current
choices           tail ratio, tail L and gm/ID, the pair lengths tried, finger widths
================  ==========================================================

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - subcircuit
     - ports
     - content
   * - vdiba_ota
     - VDD VSS VP VN Z NB
     - nMOS pair (XPLUS on VP drives the load's diode, XMINUS on VN drives Z), pMOS mirror load, nMOS tail on NB
   * - inverting_buffer
     - VDD VSS Z W VG, parameter units
     - M5 and M6, units repeats of the buffer finger (m on the kit device)
   * - vdiba
     - VDD VSS VP VN Z W NB VG, parameter units
     - vdiba_ota and inverting_buffer; Iz = gm (VP - VN), W = -beta Z
   * - tail_reference
     - NB VSS
     - the diode that IB1 or IB2 feeds; one tail finger of three

Sizes from the run of the current commit (``make sizing``, 86 s on 8 cores, of which about 40 s read the tables):

===============  ============================  ===================================================
device           size                          reason
===============  ============================  ===================================================
pair             45.36/4 um, 12 fingers        gm/ID 22 at typical, L 4 um
load             155.52/0.5 um, 32 fingers     M5's L; 1.28 times the width of M5's current density
tail             10.71/2 um, 3 fingers         gm/ID 14 at its VDS at typical
reference        3.57/2 um, 1 finger           a third of the tail, IB 4.061 uA
M5, M6           20/0.5 um, 4 fingers a unit   the replica's finger at 1 uA, gm/ID 28.6 at typical
buffer units     20 (buffer 2), 10 (buffer 1)  560 and 280 uA/V at 28 uA/V a unit
===============  ============================  ===================================================

Rules
-----

Each candidate is checked at every corner of the limits against these rules of the architecture:

* every device of both OTAs and both buffers has 20 mV over VDSAT, and A2's pair has it also with its inputs 50 mV over the z level,
* A1's tail stays over VDSAT at the signal trough, 50 mV under the common mode,
* each buffer's predicted current is within 5 % of its copy of IBUF,
* each OTA's systematic offset stays inside what the 5 % of the buffer it moves leaves over, at that buffer's gm/ID (A1 moves OUT and so buffer 2, A2 moves w1 and so buffer 1),
* DR-5's loop gain beta1 beta2 A1 A2 / (1 + A2) is at least 25,
* the supply current with both tails, both references, both buffers and the bias's own current is within the limit.

The buffer finger must reach gm/ID 25 at typical before any search. The search tries the pair lengths of the spec, shortest first, and gm/ID 18, 20, 22, 24 and 26, and takes the first candidate that meets every rule. Where none reaches the loop gain, it takes the candidate with the most loop gain at its worst corner that meets every other rule, and keeps the shortfall under ``misses``. Where none meets the other rules, it stops with the rule that the closest candidate missed, every miss with its value, or the grid axis that a lookup left.

Every device is looked up at its own VDS and VSB at each corner. A diode's VGS is found where VDS equals VGS. The pair's source follows from the tail's current at its own VDS. The buffers' levels follow from the bias: M6 of buffer 2 sits at OUT, the replica of buffer 2 at VREF, the target diode sets T1, and M6 of buffer 1 sits at w1. The filter loop puts OUT at VREF plus A1's offset and w1 at z2 less A2's, with the offset taken as Iz = gm (VP - VN + offset).

The load's width
~~~~~~~~~~~~~~~~

A load at exactly M5's current density leaves A2's diode under the z level, because M5 of buffer 2 has VDD - VREF across it while the diode has only its VSG. A2's offset then moves w1 and buffer 1's current: for L 4 um and gm/ID 18 at fast_hot the sizer predicted -0.76 mV and buffer 1 6.6 % over its copy. The sizer therefore widens the load until A2's offset vanishes at the corner where it is largest, here by 1.28. A1's offset grows to 0.15 to 0.42 mV, which buffer 2 takes, with 1.49 mV of room at typical and 1.93 mV at fast_hot.

Gate capacitance of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's gate loads OUT (A1's v-) and w1 and z2 (A2's inputs). At gm/ID 20 and typical the sizer gave 0.15 pF at L 2 um, 0.66 pF at 4 um, 1.5 pF at 6 um and 2.6 pF at 8 um, so the spec tries 2, 3 and 4 um only. The chosen pair puts 0.66 pF on OUT.

Results
-------

The sizer's predictions beside ngspice runs of the generated cell. The op and loop figures come from ``benches/buffer/vdiba.cir`` and ``benches/buffer/vdiba_loop.cir``, the biquad's DC loop with both VDIBAs, the reference diodes and the buffer bias, the capacitors open; the gm figures from signoff's gm_ota bench on the schematic. All were run on the sizing above by ``tclsh tests/sizer.test`` and ``signoff sim signoff/vdiba_biquad.toml gm_ota --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA gm predicted (uA/V)
     - gm_ota (uA/V)
     - error (%)
     - A1, A2
     - loop gain predicted
     - loop gain AC
     - buffer 2 predicted, simulated (uA)
     - buffer 1 predicted, simulated (uA)
     - z2 (V)
     - least margin (mV)
   * - typical
     - 133.30
     - 132.71
     - +0.44
     - 35.4, 26.3
     - 33.11
     - 33.42
     - 20.15, 20.26
     - 10.14, 10.21
     - 0.885
     - 174.7
   * - slow_hot
     - 97.72
     - 97.21
     - +0.53
     - 27.1, 20.7
     - 25.17
     - 25.55
     - 20.20, 20.22
     - 10.05, 10.15
     - 0.810
     - 109.7
   * - slow_cold
     - 153.88
     - 152.85
     - +0.68
     - 38.4, 33.1
     - 36.33
     - 36.68
     - 20.18, 19.96
     - 9.99, 10.25
     - 0.669
     - 94.6, A1's tail
   * - fast_cold
     - 175.25
     - 174.28
     - +0.55
     - 42.9, 30.0
     - 39.89
     - 40.18
     - 20.11, 20.39
     - 10.33, 10.30
     - 1.003
     - 190.5
   * - fast_hot
     - 106.76
     - 106.51
     - +0.24
     - 22.5, 15.3
     - 20.23
     - 21.02
     - 20.17, 20.69
     - 10.38, 10.25
     - 1.149
     - 24.1, A1's load diode
   * - slow_fast
     - 131.10
     - 130.46
     - +0.49
     - 35.9, 26.1
     - 33.48
     - 33.80
     - 20.16, 20.22
     - 10.17, 10.29
     - 0.909
     - 172.7
   * - fast_slow
     - 135.63
     - 135.04
     - +0.43
     - 34.9, 26.4
     - 32.70
     - 32.99
     - 20.14, 20.31
     - 10.13, 10.14
     - 0.861
     - 155.3

The OTA gm is the transconductance Iz / (VP - VN): the pair's gm times (1 + m) / 2, where m is the mirror's gain, 0.969 to 0.984. The least margin is that of the devices of both VDIBAs and both reference diodes in the op run. The supply current of the loop is 70.2 to 75.8 uA, and the sizer predicts it within 0.5 %.

Second opinions
~~~~~~~~~~~~~~~

``tests/sizer.test`` holds the sizer against other analyses at these points:

====================================================  ==============================  ===========
figure                                                against                         limit
====================================================  ==============================  ===========
pair current and width                                hand calculation at typical     1 %
buffer currents, seven corners                        op of the DC loop               3 %
pair gm, tail current, z2, seven corners              op of the DC loop               3 %, 1 %
A1's and A2's offsets, typical and fast_hot           OUT - VREF and z2 - w1 in the op  0.15 mV
DR-5's loop gain, typical and fast_hot                AC run of the opened loop       10 %
beta at 100 Hz and at 2 MHz, typical, 1.24 pF         benches/buffer/gain.cir         1 %
OTA gm, seven corners                                 signoff's gm_ota (spec row)     10 %
====================================================  ==============================  ===========

The offsets agreed within 0.09 mV (fast_hot, A2: +0.024 mV predicted, +0.112 mV in the op), the loop gain within 3.8 % (fast_hot), and beta within 0.05 % (buffer 2 at 2 MHz: 1.0262 predicted, 1.0257 simulated). The beta at 2 MHz takes M6's gate capacitance to its source and well against C_G, with the servo taken as open at f0.

Listed miss
-----------

DR-5's loop gain is 20.2 at fast_hot (21.0 in the AC run) against 25 (test sizer-5.7, pending row coogm:sizer:loop_gain). At fast_hot the load's output device has 0.17 V of VSD, since the load runs at M5's density and L of 0.5 um and the z level is 1.149 V, so its output conductance (2.3 uS) matches the pair's and A1 tops out near 24 whatever the pair. The attempts ran ``coogm::sizer::candidate`` and ``coogm::sizer::evaluate`` at the seven corners from a scratch script. The first three came from an earlier state of the sizer, before the mirror's gain entered the OTA gm and before the sign of A2's offset at w1 was put right; the last is this sizing.

================================================  =============================  ==========================================
attempt                                           loop gain at fast_hot          other misses
================================================  =============================  ==========================================
L 4 um, gm/ID 20, tail gm/ID 20, load at density  19.5                           A2's offset 0.99 mV over its bound, reference diode 14 mV under VDSAT
L 6 and 8 um, gm/ID 20, same                      20.8, 21.8                     reference diode; 1.5 and 2.6 pF of pair gate
L 4 and 6 um, gm/ID 24, tail gm/ID 14             20.8, 22.3                     A2's pair 16 and 12 mV over VDSAT at z + 50 mV
L 4 um, gm/ID 22, widened load (this sizing)      20.2                           none
================================================  =============================  ==========================================

With 20.2 the DC gain L / (1 + L) is -0.42 dB, inside the lp_gain_dc row's 0.5 dB. A shorter buffer finger would raise the load's VSD, but the finger is the landed replica's until the bias is generated.
