Device tables
=============

Every prediction of the sizer (gm, noise, the buffers' beta, supply current) is read from tables of the two lv devices of the kit, sg13_lv_nmos and sg13_lv_pmos, one pair of tables per corner of the locked limits. ``coogm characterise`` builds them with ngspice and ``lib/coogm/tables.tcl`` reads them back and interpolates.

Building
--------

::

    make tables
    bin/coogm characterise [-limits FILE] [-out FOLDER] [-corners NAMES] [-lengths UM] [-jobs N]

The corners, their process sections, temperatures and supplies come from ``signoff/vdiba_biquad.limits.toml``, and the model library, the section names and the ``.spiceinit`` from the kit file ``kits/ihp-sg13g2.tcl``. Each corner gets a folder ``build/tables/CORNER`` with the kit's ``.spiceinit``, the deck ``deck.sp`` and the log ``ngspice.out``. One ngspice process loads the corner's models once and sweeps every length of both devices. When it ends, a second process of the same corner turns the sweep into the two tables, with its own log ``write.out``. At most ``-jobs`` of these processes run at a time (the number of cores by default), each with one thread, so the corners are swept and written side by side.

A corner is written only when its log holds no error, the deck reached its last line, and every row of the sweep has the expected number of numeric fields. A failed corner fails the whole command with the corner's name and the words of the step that failed.

Grid
----

Each length of each device is one 5 um finger (``ng=1``) with its own drain and bulk sources. The pMOS gate follows the nMOS gate inverted, so both sweeps run in magnitudes.

==========  =================================================================  ======
axis        points                                                             unit
==========  =================================================================  ======
L           0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4 6 8 10                           um
VGS         0 to 1.2 in 10 mV steps, 121 points                                 V
VDS         0.05 to 0.75 in 50 mV steps, then 0.85 to 1.35 in 0.1 V steps, 21   V
VSB         0 to 0.4 in 0.1 V steps, then 0.6 0.8 1, 8 points                   V
==========  =================================================================  ======

VDS is fine across the saturation knee, where the tails, pairs and mirrors sit, and coarse above 0.75 V, where the curves are smooth. The upper points cover A2's tail, which sees the z level less the pair's VGS, buffer 1's M6 and its replica at 0.81 to 1.15 V of VSD, and the servo drives at up to 0.95 V. VSB reaches the 0.9 V of A2's input pair at fast_hot. Each table has 264264 rows.

Where the tables stop holding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A table row is one 5 um finger with the drain and source diffusions that the kit's subcircuit gives a single finger. It scales by width to wide devices of fingers from 1 um up. It does not describe:

* fingers narrower than 1 um, where narrow-width effects move the threshold and current,
* lengths over 10 um, which the grid does not reach,
* stacks of devices in series, whose inner nodes sit off any grid point,
* the drain junction of a multi-finger device, which shares diffusions between fingers and so has less junction capacitance per um than the ``cdd`` column.

The sizer simulates devices of the first three kinds at their bias point and never looks them up.

Columns
-------

The file is tab-separated. Lines that begin with ``#`` form the header, then one line names the columns.

=======  =========  ===================================================
column   unit       meaning
=======  =========  ===================================================
l        um         gate length
vgs      V          gate-source voltage (VSG for pMOS)
vds      V          drain-source voltage (VSD for pMOS)
vsb      V          source-bulk voltage (VBS for pMOS)
ids      A          drain current of the finger, a magnitude
gm       S          gate transconductance
gds      S          output conductance
gmb      S          bulk transconductance
cgg      F          total gate capacitance
cgd      F          gate-drain capacitance, the Miller part
cgs      F          gate-source capacitance
cdd      F          total drain capacitance
vth      V          threshold voltage given by the model
vdsat    V          saturation voltage given by the model (PSP's vdss)
sid      A2/Hz      thermal drain current noise density
sfl      A2         flicker drain current noise density at 1 Hz
gm_id    1/V        gm / ids
id_w     A/um       ids per um of width
ft       Hz         gm / (2 pi cgg), from the total gate capacitance
gm_gds   1          intrinsic gain
gamma    1          sid / (4 k T gm) at the corner's temperature
=======  =========  ===================================================

PSP reports the gate overlap capacitances apart from its intrinsic charge derivatives, and they are the larger part at short L and in weak inversion. Each capacitance column is therefore a sum of the model's operating-point quantities, so that it is what a node sees in an AC run:

=======  ======================================  =========================================================
column   sum of model quantities                 meaning of the parts
=======  ======================================  =========================================================
cgg      cgg + cgsol + cgdol                     intrinsic gate capacitance, source and drain overlaps
cgd      cgd + cgdol                             intrinsic gate-drain part, drain overlap
cgs      cgs + cgsol                             intrinsic gate-source part, source overlap
cdd      cdd + cjd + cgdol                       intrinsic drain part, drain junction, drain overlap
=======  ======================================  =========================================================

At nMOS L 0.13 um, gm/ID 15 and VDS 0.75 V at typical the intrinsic cgg alone is 1.2 fF, and the total is 7.27 fF. ft from the total is 9.94 GHz, against about 60 GHz from the intrinsic part.

Columns ids to sfl belong to the one 5 um finger. ``coogm::tables::for_width`` scales them to any width, while the ratios and densities stay as they are. The flicker density at a frequency f is sfl / f.

The header holds these keys, and a table whose header lacks any of them is refused:

===============  ====================================================
key              value
===============  ====================================================
generator        bin/coogm characterise (lib/coogm/tables.tcl)
kit              ihp-sg13g2
corner           name from the limits
device           nmos or pmos
model            sg13_lv_nmos or sg13_lv_pmos
section          model section of cornerMOSlv.lib, mos_tt for typical
temperature_c    the corner's temperature
supply_v         the corner's supply
finger_um        5
lengths_um       the lengths in the table
vds_v, vsb_v     the grid of each axis
vgs_v            first point, last point and step of the gate sweep
===============  ====================================================

At -40 C the models give gm a small negative value deep in cut-off, at femtoamps. Those rows are kept with their sign. Only a zero ids, gm, gds or cgg is refused, since it would make a derived column meaningless. The intrinsic gate-drain part is slightly negative in saturation for the pMOS (about -0.05 fF at L 0.13 um), so ``cgd`` sits a little under the overlap alone there.

Lookup
------

::

    bin/coogm lookup CORNER DEVICE -l UM -vds V [-vsb V] (-vgs V | -gm_id X | -id_w A) [-between_lengths 1] [-folder FOLDER]

In Tcl, ``coogm::tables::lookup`` takes the same options and returns a dict with every column. The point is found on each neighbouring VGS curve by the chosen key, and the rows found are weighted in VDS, VSB and, where allowed, L. Currents, conductances and noise densities (ids, gm, gds, gmb, sid, sfl) are weighted in their logarithm where they are positive, since they grow exponentially in weak inversion, and the other columns linearly; the same holds between two VGS points of a curve. gm/ID, ID/W, ft and gm/gds are then formed again from the weighted values. Linear weights put a pMOS current at VSG 0.315 V, between two VGS points in weak inversion, 0.94 % high, where the logarithm gives 0.09 % low (L 0.5 um, VSD 0.6 V, typical, against an op). A lookup by gm/ID searches only the side of the curve above its peak, where gm/ID falls as VGS rises, so it never returns a weak-inversion point that happens to share the value. A lookup by ID/W interpolates in log(ID/W).

A request that the tables cannot answer is an error and never an extrapolation:

==============================================  ===========================================================
request                                         answer
==============================================  ===========================================================
L, VDS or VSB outside the grid                  ``VDS 1.4 V is off the grid, which spans 0.05 to 1.35 V``
L between grid lengths without -between_lengths ``L 1 um lies between the grid lengths 0.5 and 2 um; ...``
gm/ID above the curve's peak                    ``gm_id 40 is over the reach of nmos at typical, ...``
gm/ID below its value at 1.2 V                  ``gm_id 1 is under the reach of nmos at typical, ...``
a corner without tables                         ``no table for corner 'slow_cold': ... is missing``
a truncated, garbled or reordered table         the file, its line and what is wrong
none or two of -vgs, -gm_id and -id_w           ``lookup needs exactly one of -vgs, -gm_id and -id_w``
==============================================  ===========================================================

Tables are read once per process and kept. Reading one takes about 3 s and holds about 90 MB. ``coogm::tables::forget`` drops them.

Second opinions
---------------

``tests/tables.test`` compares the tables at one point each with a second source and prints both figures. The run that made the numbers below was ``tclsh tests/tables.test`` on tables built by ``make tables``, all at typical, W 5 um.

Against an independent measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows compare a table value with another analysis of the same device: an AC run or a ``.noise`` run. Tests tables-3.8 and tables-3.9 drive the gate with 1 V AC and the drain AC-grounded and read the gate capacitance as Im(Ig) / (2 pi f) at 1 MHz. They then drive the drain with the gate AC-grounded and read the drain capacitance from the drain current and the gate-drain capacitance from the gate current. The unity current-gain frequency is where \|Id / Ig\| falls to 1 in a sweep from 10 MHz to 1 THz. Each point is looked up by gm/ID 15 at L 0.13 um, at a VDS between grid points, and the AC runs use the VGS that the lookup returned.

==============================================================  ============  ============  ========  =====
figure and bias                                                 table         AC or noise   error     limit
==============================================================  ============  ============  ========  =====
nMOS cgg, L 0.13, gm/ID 15, VDS 0.8, AC                         7.2394 fF     7.2396 fF     -0.00 %   3 %
nMOS cdd, same point, AC                                        4.4860 fF     4.5125 fF     -0.59 %   3 %
nMOS cgd, same point, AC                                        2.9185 fF     2.9186 fF     -0.00 %   3 %
nMOS ft against the unity current-gain frequency                10.045 GHz    11.237 GHz    -10.6 %   25 %
pMOS cgg, L 0.13, gm/ID 15, VSD 0.425, AC                       6.6462 fF     6.6485 fF     -0.04 %   3 %
pMOS cdd, same point, AC                                        3.9948 fF     3.9953 fF     -0.01 %   3 %
pMOS cgd, same point, AC                                        2.3981 fF     2.3981 fF     +0.00 %   3 %
pMOS ft against the unity current-gain frequency                5.7950 GHz    6.4627 GHz    -10.3 %   25 %
nMOS gamma, L 4, VGS 0.3, VDS 0.3, .noise 1 MHz                 0.7363        0.7363        0.00 %    5 %
pMOS gamma, L 2, VSG 0.4, VSD 0.3, .noise 1 MHz                 1.3301        1.3302        0.01 %    5 %
nMOS sfl, L 2, VGS 0.45, VDS 0.3, .noise 1 kHz                  9.2192e-19    9.2192e-19    0.00 %    10 %
pMOS sfl, L 0.5, VSG 0.4, VSD 0.3, .noise 1 kHz                 3.0066e-19    3.0066e-19    0.00 %    10 %
==============================================================  ============  ============  ========  =====

ft from the table lies about 10 % under the unity current-gain frequency, because the drain current at high frequency also carries the current through cgd, which the figure gm / (2 pi cgg) leaves out. The limit of 25 % catches a factor of 2 in either.

Test tables-3.10 applies the deliberate test bug ``tests/faults/tables_overlaps_dropped.patch`` to a copy of the builder, which then leaves cgsol and cgdol out of every sum, builds L 0.13 um at typical and runs the same comparisons. All eight fail: cgg is 84 % and 75 % low, cdd 65 % and 61 % low, and ft 447 % and 265 % high, for the nMOS and the pMOS.

The noise rows take out the other component first: the flicker part sfl / 1 MHz from the 1 MHz density, and the thermal part sid from the 1 kHz density. ``.noise`` sums the same noise sources of the model that the op reports, so these rows check the table's arithmetic (4 k T, the flicker frequency) rather than the model.

Against op values of the same model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows compare a table value only with op values of the same model, at the same bias. On a grid point they agree to the printed digits, and they check that the builder saves and sums the right quantities. They cannot show that a quantity which the model reports apart, as the overlaps once were, is missing from both.

===============================================  ============  ============  =======  =====
figure and bias                                  table         op            error    limit
===============================================  ============  ============  =======  =====
nMOS ids, L 2, VGS 0.45, VDS 0.3, VSB 0.2        18.422 uA     18.422 uA     0.00 %   1 %
nMOS gm, same point                              163.17 uS     163.17 uS     0.00 %   1 %
nMOS gds, same point                             6.3873 uS     6.3873 uS     0.00 %   1 %
nMOS gmb, same point                             18.894 uS     18.894 uS     0.00 %   1 %
nMOS cgg, same point, summed from the op         78.056 fF     78.056 fF     0.00 %   1 %
nMOS cgd, same point, summed from the op         3.3719 fF     3.3719 fF     0.00 %   1 %
nMOS cgs, same point, summed from the op         69.639 fF     69.639 fF     0.00 %   1 %
nMOS cdd, same point, summed from the op         4.9935 fF     4.9935 fF     0.00 %   1 %
nMOS vth, same point                             0.2373 V      0.2373 V      0.00 %   1 %
nMOS vdsat, same point                           0.21002 V     0.21002 V     0.00 %   1 %
pMOS ids, L 0.5, VSG 0.4, VSD 0.45, VBS 0.1      1.3535 uA     1.3535 uA     0.00 %   1 %
pMOS gm, same point                              29.380 uS     29.380 uS     0.00 %   1 %
nMOS ids at gm/ID 18, L 2, VDS 0.325, VSB 0.05   2.6299 uA     2.6279 uA     0.07 %   1 %
nMOS gm at the same point                        47.329 uS     47.317 uS     0.03 %   1 %
pMOS ids at VSG 0.315, L 0.5, VSD 0.6            0.25155 uA    0.25177 uA    -0.09 %  0.2 %
nMOS ft, L 0.5, VGS = VDS = 0.6, by hand         6.9296 GHz    6.9296 GHz    0.00 %   0.5 %
===============================================  ============  ============  =======  =====

The gm/ID rows and the VSG 0.315 V row test the interpolation. The gm/ID rows' bias lies between grid points in VDS and VSB, and the op is run at the VGS that the lookup returned; VSG 0.315 V lies between two VGS points in weak inversion. The hand figure for ft is gm = 1.020422 mS over 2 pi times cgg 17.25300 fF + cgsol 3.158437 fF + cgdol 3.024924 fF = 23.43636 fF, all read from an op of the same device.

Benchmark
---------

``benches/tables/benchmark`` builds the typical corner twice with one job at a time: once as one ngspice process for all thirteen lengths, and once as thirteen processes of one length each, one after the other. Both times include writing the tables, which is the same work either way. One run on this project's machine (nproc 8) gave:

==========================  ========
way                         seconds
==========================  ========
one process per corner      44.6
one process per length      41.3
ratio                       0.93
==========================  ========

Writing the tables now takes about as long as the sweep (17 s of ngspice and about 20 s of writing for one corner), so the model loads that one process per corner saves no longer show. The build keeps one model load per corner.

Build times on the same machine, with the grid of ten lengths, 15 VDS and 5 VSB points and the intrinsic capacitances before, and the grid and columns above after (``bin/coogm characterise``, timed by ``/usr/bin/time``):

=====================================  ========  ========
build                                  before    after
=====================================  ========  ========
one corner, ``-jobs 1``                13.2 s    35.6 s
all seven corners, ``make tables``     59.0 s    37.6 s
=====================================  ========  ========

The seven-corner build is faster than before although each table has 2.9 times the rows, because each corner's tables are now written by a process of their own instead of one after the other in the parent.
