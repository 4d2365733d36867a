Device tables
=============

Every prediction of the sizer (gm, noise, the buffers' beta, supply current) is read from tables of the two lv devices of the kit, sg13_lv_nmos and sg13_lv_pmos, one pair of tables per corner of the locked limits. ``coogm characterise`` builds them with ngspice and ``lib/coogm/tables.tcl`` reads them back and interpolates.

Building
--------

::

    make tables
    bin/coogm characterise [-limits FILE] [-out FOLDER] [-corners NAMES] [-lengths UM] [-jobs N]

The corners, their process sections, temperatures and supplies come from ``signoff/vdiba_biquad.limits.toml``, and the model library, the section names and the ``.spiceinit`` from the kit file ``kits/ihp-sg13g2.tcl``. Each corner gets a folder ``build/tables/CORNER`` with the kit's ``.spiceinit``, the deck ``deck.sp`` and the log ``ngspice.out``. One ngspice process loads the corner's models once and sweeps every length of both devices. The processes run in parallel, at most ``-jobs`` at a time (the number of cores by default), each with one thread.

A corner is written only when its log holds no error, the deck reached its last line, and every row of the sweep has the expected number of numeric fields. A failed corner fails the whole command with the corner's name and log.

Grid
----

Each length of each device is one 5 um finger (``ng=1``) with its own drain and bulk sources. The pMOS gate follows the nMOS gate inverted, so both sweeps run in magnitudes.

==========  ==========================================  ======
axis        points                                      unit
==========  ==========================================  ======
L           0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4            um
VGS         0 to 1.2 in 10 mV steps, 121 points          V
VDS         0.05 to 0.75 in 50 mV steps, 15 points       V
VSB         0 0.1 0.2 0.3 0.4                            V
==========  ==========================================  ======

VDS crosses the saturation knee where the tail and mirror devices sit and reaches the 0.66 V that a buffer or mirror device sees at the fast corners' 1.32 V supply. Each table has 90750 rows.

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
cgg      F          gate capacitance
cdd      F          drain capacitance
cjd      F          drain junction capacitance
vth      V          threshold voltage given by the model
sid      A2/Hz      thermal drain current noise density
sfl      A2         flicker drain current noise density at 1 Hz
gm_id    1/V        gm / ids
id_w     A/um       ids per um of width
ft       Hz         gm / (2 pi cgg)
gm_gds   1          intrinsic gain
gamma    1          sid / (4 k T gm) at the corner's temperature
=======  =========  ===================================================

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

At -40 C the models give gm a small negative value deep in cut-off, at femtoamps. Those rows are kept with their sign. Only a zero ids, gm, gds or cgg is refused, since it would make a derived column meaningless.

Lookup
------

::

    bin/coogm lookup CORNER DEVICE -l UM -vds V [-vsb V] (-vgs V | -gm_id X | -id_w A) [-between_lengths 1] [-folder FOLDER]

In Tcl, ``coogm::tables::lookup`` takes the same options and returns a dict with every column. The point is found on each neighbouring VGS curve by the chosen key, and the rows found are weighted linearly in VDS, VSB and, where allowed, L. A lookup by gm/ID searches only the side of the curve above its peak, where gm/ID falls as VGS rises, so it never returns a weak-inversion point that happens to share the value. A lookup by ID/W interpolates in log(ID/W).

A request that the tables cannot answer is an error and never an extrapolation:

==============================================  ===========================================================
request                                         answer
==============================================  ===========================================================
L, VDS or VSB outside the grid                  ``VDS 0.7501 V is off the grid, which spans 0.05 to 0.75 V``
L between grid lengths without -between_lengths ``L 1 um lies between the grid lengths 0.5 and 2 um; ...``
gm/ID above the curve's peak                    ``gm_id 40 is over the reach of nmos at typical, ...``
gm/ID below its value at 1.2 V                  ``gm_id 1 is under the reach of nmos at typical, ...``
a corner without tables                         ``no table for corner 'slow_cold': ... is missing``
a truncated, garbled or reordered table         the file, its line and what is wrong
none or two of -vgs, -gm_id and -id_w           ``lookup needs exactly one of -vgs, -gm_id and -id_w``
==============================================  ===========================================================

Tables are read once per process and kept. ``coogm::tables::forget`` drops them.

Second opinions
---------------

``tests/tables.test`` compares the tables at one point each with a second source and prints both figures. The run that made the numbers below was ``tclsh tests/tables.test`` on tables built by ``make tables``, all at typical, W 5 um.

===============================================  ============  ============  =======  =====
figure and bias                                  table         reference     error    limit
===============================================  ============  ============  =======  =====
nMOS ids, L 2, VGS 0.45, VDS 0.3, VSB 0.2, op    18.422 uA     18.422 uA     0.00 %   1 %
nMOS gm, same point, op                          163.17 uS     163.17 uS     0.00 %   1 %
nMOS gds, same point, op                         6.3873 uS     6.3873 uS     0.00 %   1 %
nMOS gmb, same point, op                         18.894 uS     18.894 uS     0.00 %   1 %
nMOS cgg, same point, op                         71.857 fF     71.857 fF     0.00 %   1 %
nMOS cdd, same point, op                         0.24754 fF    0.24754 fF    0.00 %   1 %
nMOS cjd, same point, op                         1.6796 fF     1.6796 fF     0.00 %   1 %
nMOS vth, same point, op                         0.2373 V      0.2373 V      0.00 %   1 %
pMOS ids, L 0.5, VSG 0.4, VSD 0.45, VBS 0.1, op  1.3535 uA     1.3535 uA     0.00 %   1 %
pMOS gm, same point, op                          29.380 uS     29.380 uS     0.00 %   1 %
nMOS ids at gm/ID 18, L 2, VDS 0.325, VSB 0.05   2.6359 uA     2.6279 uA     0.30 %   1 %
nMOS gm at the same point                        47.381 uS     47.317 uS     0.14 %   1 %
nMOS ft, L 0.5, VGS = VDS = 0.6, by hand         9.4132 GHz    9.4131 GHz    0.00 %   0.5 %
nMOS gamma, L 4, VGS 0.3, VDS 0.3, .noise 1 MHz  0.7363        0.7363        0.00 %   5 %
pMOS gamma, L 2, VSG 0.4, VSD 0.3, .noise 1 MHz  1.3301        1.3302        0.01 %   5 %
nMOS sfl, L 2, VGS 0.45, VDS 0.3, .noise 1 kHz   9.2192e-19    9.2192e-19    0.00 %   10 %
pMOS sfl, L 0.5, VSG 0.4, VSD 0.3, .noise 1 kHz  3.0066e-19    3.0066e-19    0.00 %   10 %
===============================================  ============  ============  =======  =====

The op and .noise runs load the same models as the tables, so points on the grid agree to the printed digits. The gm/ID row is the one that tests the interpolation. Its bias lies between grid points in VDS and VSB, and the op is run at the VGS that the lookup returned. The hand figure for ft is gm = 1.02042 mS over 2 pi times cgg = 17.2530 fF, both read from an op of the same device. The noise figures take out the other component first: the flicker part sfl / 1 MHz from the 1 MHz density, and the thermal part sid from the 1 kHz density.

Benchmark
---------

``benches/tables/benchmark`` builds the typical corner twice with one job at a time: once as one ngspice process for all ten lengths, and once as ten processes of one length each, one after the other. Both times include writing the tables, which is the same work either way. One run on this project's machine (nproc 8) gave:

==========================  ========
way                         seconds
==========================  ========
one process per corner      10.2
one process per length      13.3
ratio                       1.31
==========================  ========

``make tables`` built all seven corners in 53 s on the same machine.
