# coogm

coogm sizes gm-C filters on IHP SG13G2 at 1.2 V. It is written in Tcl and drives ngspice and Magic directly. Its first block is the resistorless universal biquad of "Voltage Mode Universal Filter Using VDIBA": two voltage differencing inverting buffered amplifiers and two MIM capacitors, drawn, extracted and signed off on the kit.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on the default specification: draws every layout that exists, builds the device tables, sizes the biquad, writes its netlists and runs sign-off |
| `make test` | the unit tests in tests/, then `make signoff` |
| `make tables` | the gm/ID, ft and noise tables of both lv devices at every corner of the limits, in build/tables |
| `make behavioural` | the ideal VDIBA biquad in ngspice against the pole equations, all five functions |
| `make buffer` | the inverting buffers and their servo-held bias, every bench at every corner of the limits, power-up at slow_cold and fast_hot |
| `make sizing netlist` | the biquad and its VDIBA sized from the tables at every corner, and the netlists and signoff decks in build/netlist |
| `make mc` | 300 mismatch samples of the ac_lp bench at every corner through `signoff sim`, each judged against the rows of the limits at the corners they list, and 300 of the buffer op bench at typical, slow_cold and fast_cold, in build/mc/report.txt |
| `make netlist-copy` | the committed netlists in netlist/ and generated decks in benches/ renewed from build/netlist |

`bash .ci/run` is what CI runs. It installs what is missing, runs `make test`, prints signoff/pending and ends with a line `N passed, N failed`.

The layouts are built in build/mag and build/gds. One leaf cell is drawn with

    bin/coogm layout SCRIPT [-name CELL] [-out FOLDER] [KEY VALUE ...]

where SCRIPT is a file in cells/ and the keys are that cell's parameters.

The device tables are built and read with

    bin/coogm characterise [-limits FILE] [-out FOLDER] [-corners NAMES] [-lengths UM] [-jobs N]
    bin/coogm lookup CORNER DEVICE -l UM -vds V [-vsb V] (-vgs V | -gm_id X | -id_w A)
    bin/coogm corners [LIMITS]

doc/tables.rst describes the grid, the columns and the lookup.

The pole equations and the ideal biquad bench are run with

    bin/coogm equations (-gm S | -gm1 S -gm2 S) -c1 F -c2 F [-beta1 B] [-beta2 B] [-function NAME|all]
    bin/coogm equations -f0 HZ -q Q (-c2 F | -gm2 S) [-beta1 B] [-beta2 B] [-c1_parasitic F] [-c2_parasitic F]
    bin/coogm behavioural [-deck FILE] [-out FOLDER]

doc/equations.rst gives the equations, the responses at OUT and the bench's results.

The inverting buffers and their bias are run with

    bin/coogm buffer [-benches NAMES] [-corners NAMES] [-out FOLDER] [-jobs N]

doc/buffer.rst describes the buffers and their bias, which lib/coogm/bias.tcl generates from the spec into netlist/vdiba_biquad.spice, the rules they are held to and their results at each corner.

The biquad and its VDIBA are sized and written with

    bin/coogm size [-spec FILE] [-out FILE] [-limits FILE] [-corners NAMES] [-tables FOLDER]
    bin/coogm netlist [-sizing FILE] [-out FOLDER]

The default target is specs/vdiba_biquad.tcl. doc/sizer.rst gives the steps, the rules, the sizes, the predictions at each corner beside the simulated figures, and the listed misses. doc/noise.rst describes the noise model by group that sets C2, the noise_lp bench and its split, and their results.

The mismatch of the biquad is run with

    bin/coogm mc [-samples N] [-corners NAMES] [-bench NAME] [-buffer_corners NAMES] [-out FOLDER] [-jobs N]

which runs `signoff sim` on the schematic for each corner in turn, 300 samples of ac_lp at every corner of the limits by default, each corner in its own folder under build/mc. Each corner runs its samples on 2 cores unless -jobs gives another number. Each sample is judged against every row of the limits whose figure is on the bench, at the corners that row lists. The report in build/mc/report.txt gives for each corner and row the number of samples, the least and greatest value with their seeds, and every sample outside the row. The command exits 1 when a sample is outside a row or when a corner's results cannot be read. The deck of sample K at corner C is build/mc/C/spec/ac_lp/C_sample_K/run.sp, which sets seed K. The same number of samples of the buffer op bench (doc/buffer.rst) then runs at typical, slow_cold and fast_cold, or at the corners that -buffer_corners names, and the report gives each servo error's and buffer current's mean and sigma, the current's sigma as a share of its copy, and the least and greatest sample with its seed. An empty -buffer_corners leaves that run out.

Tests that fail today stay in and are listed with their reasons in tests/misses.txt; `make test` prints them and does not count them as failures.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not contain. `make signoff` runs `signoff run signoff/vdiba_biquad.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell, view and fault of the specification not built or not met yet, each with its reason.

The specification's corners and rows are in signoff/vdiba_biquad.limits.toml, an exact copy of the project's locked limits, which is never edited here.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction and the specification's rows |
| Magic 8.3 | drawing the cells with the kit's tech file and device generators |
| ngspice 45 | simulation with the kit's models |
| KLayout and its Python module | reading GDS in the tests; the kit's DRC deck under signoff |
| Tcl 8.6 with tcltest | the tool and its tests |
| GNU make | the build |

The kit is ihp-sg13g2 under PDK_ROOT (default /opt/pdk). The Makefile sets PDK=ihp-sg13g2, since the machine's default kit is another one. Everything kit-specific is in kits/ihp-sg13g2.tcl. No package had to be replaced.

## Folders

| folder | content |
|---|---|
| bin/ | the coogm command |
| lib/coogm/ | the Tcl package |
| kits/ | one file per kit |
| specs/ | design targets of the sizer |
| cells/ | Magic Tcl scripts of the leaf cells and their SPICE schematics |
| netlist/ | SPICE netlists of the circuits |
| benches/ | ngspice benches, probes and benchmarks, one folder each |
| signoff/ | sign-off configuration, the limits copy, the pending list |
| tests/ | tcltest files, with cases/, fixtures/ and faults/ |
| doc/ | reference manual and design review |
