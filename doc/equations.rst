Pole equations and the ideal biquad
===================================

The biquad is the universal filter of "Voltage Mode Universal Filter Using VDIBA" (Section III): two VDIBAs and two capacitors, with LP, HP, BP, BR or AP chosen by where the input is applied. Each VDIBA gives a current gm (V+ - V-) out of its z port and a voltage -beta Vz at its w port. ``lib/coogm/biquad.tcl`` holds the equations of this connection with beta kept in them, and ``benches/behavioural/biquad.sp`` simulates the same connection with ideal VDIBAs so that the equations are proved before any transistor carries them.

Connection
----------

The paper's schematic is not in its text. The connection below is the architecture's, derived from Eq. (1) of the paper.

=======  ======  =====  ====  ==================  ====
VDIBA    v+      v-     z     capacitor           w
=======  ======  =====  ====  ==================  ====
A1       VIN3    OUT    z1    C1 from z1 to VIN1  w1
A2       w1      z2     z2    C2 from z2 to VIN2  OUT
=======  ======  =====  ====  ==================  ====

With a = gm1/C1 and b = gm2/C2 the node z2 obeys

::

    V(z2) (s^2 + b s + beta1 beta2 a b) = s^2 VIN2 - beta1 b s VIN1 - beta1 a b VIN3
    OUT = -beta2 V(z2)

so that

::

    w0 = sqrt(beta1 beta2 gm1 gm2 / (C1 C2))
    BW = gm2 / C2
    Q  = w0 / BW = sqrt(beta1 beta2 gm1 C2 / (gm2 C1))

For beta1 = beta2 = 1 these are Eq. (2a) to (2c) of the paper. BW is a rate in rad/s. ``coogm equations`` prints it in rad/s and, divided by 2 pi, in Hz, each with its unit.

Responses at OUT
----------------

Unused inputs sit at the signal reference. C1 and C2 return their signal current through VIN1 and VIN2, so whatever holds these pins, the reference or a signal source, must have a low impedance up to well above f0. Every figure in these documents is taken with ideal sources there. The input sets are those of the paper's Table I.

========  =====  =====  =====  ======================================================  ==========================================================
function  VIN1   VIN2   VIN3   OUT / vin                                               figures
========  =====  =====  =====  ======================================================  ==========================================================
LP        ref    ref    vin    beta1 beta2 a b / D                                     +1 at DC for any beta
HP        ref    vin    ref    -beta2 s^2 / D                                          -beta2 far above f0
BP        vin    ref    ref    beta1 beta2 b s / D                                     +beta1 beta2 at f0
BR        ref    vin    -vin   -beta2 (s^2 + beta1 a b) / D                            notch at f0 / sqrt(beta2), -1 at DC, -beta2 far above f0
AP        vin    vin    -vin   -beta2 (s^2 - beta1 b s + beta1 a b) / D                -1 at DC, -beta2 far above f0, sqrt(((1 - beta2) Q)^2 + (beta1 beta2)^2) at f0
========  =====  =====  =====  ======================================================  ==========================================================

D is s^2 + b s + beta1 beta2 a b. Every response is the paper's response inverted, because the output is A2's inverting w port. For beta below 1 only LP keeps its shape. AP is flat only for beta = 1, and at beta1 = beta2 = 0.9 it dips to -1.80 dB at f0.

Inverse
-------

From f0, Q, beta and one free choice, either C2 or gm2, the tool returns gm1, gm2, C1 and C2. The ratio gm1/gm2 is 1 unless ``-gm_ratio`` says otherwise. The capacitance already on each z node (``-c1_parasitic``, ``-c2_parasitic``) is taken off the drawn capacitor:

::

    C2 in all = C2 drawn + C2 parasitic      (or gm2 Q / w0 when gm2 is chosen)
    gm2       = w0 C2 in all / Q
    C1 in all = beta1 beta2 (gm1/gm2) C2 in all / Q^2
    C1 drawn  = C1 in all - C1 parasitic

A Q that asks for less C1 in all than the parasitic already on z1 would need a negative drawn capacitance, and the tool stops and names the two values. It also stops on a missing value, a value that is not a number, and a zero or negative gm, capacitance, beta, f0 or Q.

Command
-------

::

    bin/coogm equations (-gm S | -gm1 S -gm2 S) -c1 F -c2 F [-beta1 B] [-beta2 B] [-function NAME|all]
    bin/coogm equations -f0 HZ -q Q (-c2 F | -gm2 S) [-gm_ratio R] [-beta1 B] [-beta2 B]
                        [-c1_parasitic F] [-c2_parasitic F] [-function NAME|all]

Values take SPICE's suffixes: 30p, 656.01u, 2meg. As in SPICE, m and M both mean milli. Beta is 1 when not given. With ``-function`` the tool also prints the input set, the numerator and denominator of OUT/vin in s, and the figures of the table above.

The worked example of Section V, ``bin/coogm equations -gm 656.01u -c1 30p -c2 15p``:

=========  ==============  ======================  ================
figure     Section V       coogm                   by hand
=========  ==============  ======================  ================
f0         4.9 MHz         4.9218 MHz              4.921804 MHz
Q          0.707           0.70711                 0.7071068
BW         43.7 "MHz"      43.734 Mrad/s           43.734 Mrad/s
BW in Hz                   6.9605 MHz              6.960482 MHz
=========  ==============  ======================  ================

The paper writes the bandwidth as 43.7 MHz. The value is gm2/C2 in rad/s, which is 6.96 MHz. The hand column is worked in ``tests/equations.test``, which also holds the beta-aware figures at beta 0.9 and at the two unequal pairs by hand, the inverse for f0 2 MHz, and each refusal.

Ideal bench
-----------

``benches/behavioural/biquad.sp`` is the connection above with ideal VDIBAs. Each is a voltage-controlled current source into z and a voltage-controlled source of gain -beta for w. gm1, gm2, C1 and C2 are those of the worked example, and the inputs are ideal sources at a reference of 0 V. One ngspice run steps beta1 and beta2 through 1 and 0.9 in all four pairs with ``alterparam``, and for each pair drives the five input sets in turn. Each AC sweep runs from 1 kHz to 10 GHz with 1000 points per decade, and ``meas`` takes these figures:

========  ==========================================================  ======================  =========
function  figure                                                      compared with           limit
========  ==========================================================  ======================  =========
LP        f0, where the phase is 90 degrees from its DC phase         w0 / 2 pi               1 %
LP        Q, the gain at f0 over the gain at 1 kHz                    Q                       2 %
LP        gain at 1 kHz                                               OUT/vin at 1 kHz        0.1 dB
HP        gain at 1 GHz                                               OUT/vin at 1 GHz        0.1 dB
BP        centre, where the response is real                          w0 / 2 pi               1 %
BP        gain at LP's f0                                             OUT/vin there           0.1 dB
BR        notch, where the imaginary part changes sign                f0 / sqrt(beta2)        1 %
BR        gain at 1 kHz                                               OUT/vin at 1 kHz        0.1 dB
AP        gain at LP's f0 and at 1 kHz                                OUT/vin there           0.1 dB
all       sign of the real part where the gain is taken               OUT/vin there           same sign
========  ==========================================================  ======================  =========

A real part of exactly zero has no sign and misses. ``bin/coogm behavioural`` runs the deck in build/behavioural beside the kit's ``.spiceinit``, compares each figure with ``lib/coogm/behavioural.tcl``, prints every row and the row furthest from its equation for each kind, and exits 1 when a figure misses. The run fails, with no figures, when ngspice prints an error, when the deck does not reach its last line, when a measure line lacks a figure or holds something that is not a number, or when a function or beta pair has no line.

Results
-------

From ``bin/coogm behavioural`` on main at the commit that added the bench (ngspice 45, 0.45 s for the whole command): 60 figures, 60 within limits. Test behavioural-1.1 of tests/behavioural.test prints the same furthest rows in every CI run, and the CI run of that commit on a clean clone printed them unchanged.

=============  ==================  ===============  ============  ================
kind           furthest row        measured         equations     deviation
=============  ==================  ===============  ============  ================
frequency      LP f0, beta 1, 0.9  4.66924 MHz      4.66923 MHz   +0.00014 %
Q              LP, beta 0.9, 0.9   0.636397         0.636396      +0.00014 %
gain           BP, beta 0.9, 0.9   -1.83031 dB      -1.83030 dB   -0.00001 dB
sign           all 20 responses    as equations                   none opposite
=============  ==================  ===============  ============  ================

The beta-aware figures at beta1 = beta2 = 0.9 in the same run:

========  =======================  ==================
function  figure                   measured
========  =======================  ==================
LP        f0, Q                    4.42962 MHz, 0.636397
HP        gain at 1 GHz            -0.9152 dB, inverted
BP        gain at f0               -1.8303 dB
BR        notch                    4.66924 MHz
AP        gain at f0               -1.8036 dB
========  =======================  ==================

Three planted bugs in tests/faults/ are applied to copies of the deck by tests/behavioural.test, and the bench fails on each:

========================================  ==========================================================
patch                                     what fails
========================================  ==========================================================
behavioural_betas_swapped.patch           HP gain and BR notch at the two unequal beta pairs
behavioural_capacitors_swapped.patch      Q at every beta pair (1.414 instead of 0.707 at beta 1)
behavioural_buffer_not_inverting.patch    the BR notch is never found, so ngspice reports an error
========================================  ==========================================================

The transistor-level biquad's HP, BP, BR and AP figures are compared with the same equations at the beta measured at each corner by the ac_functions bench, which is not built yet (coogm:bench:ac_functions in signoff/pending).
