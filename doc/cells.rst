Leaf cells
==========

Every layout of coogm is tiled from four leaf cells. Each is drawn by a Magic Tcl script in ``cells/`` from a parameter dict with defaults, with the kit's tech file and its device generators, and each has a SPICE schematic written by hand for its default parameters. ``cells/leaf.tcl`` holds what the scripts share: the parameter merge, the size checks, placement of generator devices, the cell outline and port labels.

A cell is drawn with::

    bin/coogm layout SCRIPT [-name CELL] [-out FOLDER] [KEY VALUE ...]

Magic runs in ``FOLDER/tmp/layout-CELL``. Only a run that succeeds moves ``CELL.gds`` into ``FOLDER/gds`` and its ``.mag`` files into ``FOLDER/mag``, so a refused parameter leaves the previous views as they were. ``make layout`` draws the five built cells with their defaults into ``build/``.

Sizes that a generator centres on its origin (MOS finger width and length, the MIM side) must be multiples of 0.01 um, since each half must fall on the 0.005 um grid. Smaller steps draw a device 5 nm larger than asked, which LVS then refuses.

pair_quad
---------

The OTA's nMOS input pair as a common-centroid quad. Devices A and B fill two rows, ABBA above and BAAB below, with ``fingers/4`` fingers in each of the eight slots, so the centroids of A and B coincide. Each row ends in a dummy finger with every terminal on VSS. The bottom row is the top row turned by 180 degrees with A and B exchanged, so each device has one row on the near drain and gate tracks and one on the far ones. Five Metal2 tracks between the rows carry DA, DB, S, DA and DB, the gate tracks lie outside the rows, and Metal3 straps join the two tracks of each net. A p+ tie ring on VSS runs around the whole cell.

=========  =======  ==============================================
parameter  default  meaning
=========  =======  ==============================================
w          2.0      finger width in um, 0.15 to 10
l          1.0      gate length in um, 0.13 to 10
fingers    4        fingers of each device, a multiple of 4
=========  =======  ==============================================

====  ======  ===========================================
port  layer   place
====  ======  ===========================================
DA    Metal2  left edge
GA    Metal2  left edge
DB    Metal2  right edge
GB    Metal2  right edge
S     Metal2  left edge
VSS   Metal1  tie ring, left side
====  ======  ===========================================

All nine Metal2 tracks reach both side edges, so a neighbour must not abut on Metal2 at those heights unless it means to connect.

mirror_unit
-----------

One transistor of a current mirror, repeated by the tiler for the OTA's pMOS load and nMOS tail, the bias diodes and the inverting buffer's pMOS pair and replica. Its bulk is tied to its source inside the cell. Type p sits in an n-well of its own with an n+ tap on the source, so a buffer device whose source is W has no body effect. Type n has a p+ tie on its source and is used only with the source at VSS. The cell's edge keeps half of the spacing that two n-wells at different potentials need (NW.b1), so units of different nets may sit edge to edge.

=========  =======  ==============================================
parameter  default  meaning
=========  =======  ==============================================
type       n        n or p
w          2.0      finger width in um, at least the generator's minimum
l          1.0      gate length in um, at least the generator's minimum
fingers    2        fingers of the one device
=========  =======  ==============================================

The Makefile builds both types as ``mirror_unit_n`` and ``mirror_unit_p``. D, G and S run as Metal2 buses across the cell and stop half a Metal2 space (0.105 um) inside each side edge, at the same heights in both types, so the tiler joins two units of one device with short Metal2 straps across the seam. G moves up with w.

====  ======  ====================
port  layer   place
====  ======  ====================
D     Metal2  bus, y 1.66 to 1.96 um
G     Metal2  bus, y 4.10 to 4.40 um at the defaults
S     Metal2  bus, y 1.14 to 1.44 um
====  ======  ====================

cmim_unit
---------

One cap_cmim with its top plate strapped on TopMetal1 to the north edge (PLUS) and its bottom plate strapped on Metal5 to the south edge (MINUS). The default side of 18.2 um gives 499.8 fF from the kit's 1.5 fF/um2 on the area and 40 aF/um on the perimeter, so 10 and 20 units build 5 pF and 10 pF. The margins let units abut upright or mirrored left to right in an array whose neighbours belong to different capacitors. Mirroring top to bottom joins two PLUS or two MINUS straps and shorts the two capacitors, which no DRC rule sees.

=========  =======  ==============================================
parameter  default  meaning
=========  =======  ==============================================
side       18.2     MIM side in um, 2 to 30
=========  =======  ==============================================

For side s the cell is s + 1.8 um wide and s + 2.64 um high.

guard_frame
-----------

Tie rings around a clear inner area: an inner p+ substrate ring on VSS for nMOS areas and an outer n-well ring with an n+ tie on VDD for pMOS areas. No layer of the frame reaches into the clear area.

=========  =======  ==============================================
parameter  default  meaning
=========  =======  ==============================================
width      20       clear width in um, at least 0.62
height     20       clear height in um, at least 0.62
rings      pn       p, n, or pn for both with p inside n
=========  =======  ==============================================

====  ======  ====================================
port  layer   place
====  ======  ====================================
VDD   Metal1  middle of the n ring's bottom side
VSS   Metal1  middle of the p ring's bottom side
====  ======  ====================================

The frame holds no device, which signoff's LVS refuses (signoff/pending). ``tests/guard_frame.test`` stands in: it extracts the built frame with Magic and requires VDD and VSS on separate nets and no device.

Sign-off figures
----------------

From ``make test`` on the default parameters, ``signoff run signoff/vdiba_biquad.toml`` (signoff 1.6c), on 2026-12-24:

=============  ===========  ============  =====  ====================
cell           area (um2)   wiring (fF)   DRC    LVS
=============  ===========  ============  =====  ====================
pair_quad      158.58       34.53         pass   12 devices, 6 ports
mirror_unit_n  16.906       2.733         pass   1 device, 3 ports
mirror_unit_p  28.332       3.692         pass   1 device, 3 ports
cmim_unit      416.8        8.939         pass   1 device, 2 ports
guard_frame    552.25       9.634         pass   fails, no device
=============  ===========  ============  =====  ====================
