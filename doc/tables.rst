Device tables
=============

The tool sizes devices from tables of a reference device, swept once per corner, rather than from square-law formulas. Each table belongs to one device (sg13_lv_nmos or sg13_lv_pmos) and one of the nine signoff corners, so ``make tables`` writes 18 tables into build/tables, each with a binary cache beside it (see Loading). They are built by CI and never committed. A trimmed nmos table for the unit tests is committed as tests/cases/table_nmos_tt.txt, together with the script that cut it (tests/cases/trim_table.tcl).

The reference device is 10 um wide in two fingers of 5 um, the finger width that M2, M3, M4 and M5 use in the layout. Every per-width quantity is the reference device's value divided by its 10 um. The limits of that choice are given under Geometry below.

Grid
----

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L (``l_um``)
     - 0.13 to 0.20 in 10 nm steps, then 0.22, 0.24, 0.27, 0.30, 0.33, 0.36, 0.40, 0.45, 0.50, 0.57, 0.65, 0.72, 0.80, 0.90, 1.00, 1.15, 1.30, 1.45, 1.60, 1.80 and 2.00 um (29 lengths)
   * - VGS (``vgs``)
     - 0 to 1.2 V in 25 mV steps, with 12.5 mV steps from 0.3 to 0.65 V
   * - VDS (``vds``)
     - 0 to 0.1 V in 10 mV steps, 0.1 to 0.3 V in 12.5 mV steps, then 0.3 to 1.2 V in 25 mV steps
   * - VBS (``vbs``)
     - nmos 0 to -0.8 V in 0.1 V steps, pmos 0 only

The grid before this one (20 lengths, VGS in 25 mV and VDS in 25 mV above 0.1 V, see Acceptance) is kept under the name first, because the committed TIA was sized on it. Each of its values is a value of the present grid, so a table can be held to it (``::diopter::tables::restrict``), and ``diopter size`` sizes an optimum that names no grid on it, which gives the committed widths again. The fine VDS steps near 0 are there for the triode devices (M4 at exactly 0, M6 near 0.1 V). The finer steps in VGS from 0.3 to 0.65 V and in VDS from 0.1 to 0.3 V cover the region where the device leaves weak inversion, and the lengths are closest where ID/W, gds/W and fT bend most with L in weak inversion (below 0.2 um and from 0.33 to 1 um). The reasons and the figures are given under Acceptance below. M2 is the only device whose source sits above its bulk, by up to 0.67 V at ss_cold, so only the nmos tables carry a VBS axis. Every pmos of the TIA has its bulk at its own source. For pmos the voltages are stored as source-referred magnitudes (VSG, VSD), so both tables read the same way. An nmos table has 1,035,909 rows (about 175 MB) and a pmos table 115,101.

Columns
-------

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Contains
   * - ``id_w``
     - uA/um
     - drain current per width
   * - ``gm_id``
     - 1/V
     - gm/ID
   * - ``gm_gds``
     -
     - intrinsic gain gm/gds
   * - ``ft``
     - GHz
     - gm / (2 pi Cgg)
   * - ``gds_w``
     - uS/um
     - output conductance per width
   * - ``vdsat``
     - V
     - PSP's VDSsat, for the headroom constraint
   * - ``cgg_w`` to ``css_w``
     - fF/um
     - the 3 x 3 capacitance matrix of gate, drain and source with the bulk as reference
   * - ``cov_gs_w``, ``cov_gd_w``
     - fF/um
     - the gate overlaps of the reference device
   * - ``cj_db_w``, ``cj_sb_w``
     - fF/um
     - the drain and source junctions of the reference device

PSP reports its intrinsic capacitances apart from the overlaps and the junctions, so each matrix entry adds them back (for example Cgg = cgg + cgsol + cgdol and Cdd = cdd + cgdol + cjd). The entries follow PSP's signs: cxy = -dQx/dVy off the diagonal and dQx/dVx on it. The matrix is not symmetric (Cdg is not Cgd), so the small-signal solve uses it whole rather than as lumped two-terminal capacitors. The overlaps and junctions are also kept in their own columns, so that a device with other fingers can have them replaced.

At VDS = 0 no current flows. There ID/W, gm/gds and fT are stored as exactly 0 (PSP gives gm near -3e-11 S), and gm/ID is stored as its limit, which the sweep takes at VDS = 1 mV. M4 is described by ``gds_w`` there. At ss_cold with VSG = 0.6375 V its 15 um give 1.08 mS, or 925 ohm (``bin/diopter lookup build/tables pmos ss_cold l_um=0.13 vgs=0.6375 vds=0 vbs=0``).

Each file starts with a header that names the device, its type, corner, process, temperature, reference width and fingers, the kit, its version (the date of its changelog and a digest of cornerMOSlv.lib) and the command that made it. The reader rejects a missing column, a column out of order, a garbled or non-finite number, a truncated file, a grid point given twice, an unknown device, a table of another device or corner than the one asked for, and a kit that is not installed.

The sweep
---------

``bin/diopter tables LIMITS FOLDER`` writes its own decks. Each deck holds one reference device per length on shared nodes, so one nested DC sweep (VGS inside VDS) covers every length, and ``alter`` steps VBS between sweeps. The finer VGS and VDS steps are swept as DC sweeps of their own (VGS 0.3125 to 0.6375 V, VDS 0.1125 to 0.2875 V, each in 25 mV), so they cost only their own points, and the conversion merges them into one grid. The corners come from the ``[[corner]]`` tables of the locked limits, and each process must be a section of the kit's cornerMOSlv.lib. The kit's .spiceinit is copied beside each deck. ngspice runs single-threaded, one run folder a worker, with as many workers as cores, and the conversion of each sweep into a table runs as its own process in the same pool.

On two cores (``time taskset -c 4,5 tclsh bin/diopter tables signoff/tia.limits.toml FOLDER``, 2 workers) the present grid took 8 min 23 s at 9d6c117, against 3 min 47 s for the grid before it at f61a345 (20 lengths, VGS in 25 mV, VDS in 25 mV above 0.1 V). The budget is 11 minutes on two cores. The earlier figures of 1 min 20 s for ``time make tables`` on 8 cores and 3 min 44 s in a clean clone whose CI run was held to two cores (``taskset -c 0,1 bash .ci/run``) were taken on the grid before, and the present grid has not been timed on 8 cores or in CI. Each job also writes its table's cache (see Loading), which reads the text back once. With the caches, ``taskset -c 2,3 tclsh bin/diopter tables signoff/tia.limits.toml build/tables-e2e`` took 4 min 40 s at 4a33311 while other work ran on the other cores. Its tables matched those of an earlier build apart from the command line in their headers, and so did the rows of its caches.

Loading
-------

The text tables are the record, and a binary cache beside each one (sg13_lv_nmos_tt.cache beside sg13_lv_nmos_tt.txt) makes them quick to load. ``bin/diopter tables`` writes the cache in the same worker job that writes the table, by reading the finished text back, so the cache holds exactly what a load of the text gives. ``bin/diopter cache FOLDER`` rewrites the caches of every table in a folder from the text, one job per table in the same worker pool. A load reads the cache where there is one. A table without a cache is read from its text, and nothing is written into the folder then.

The cache starts with a line that gives the format name ``diopter-table-cache``, its version (1) and the length and crc32 of the header that follows. The header is a Tcl dict:

.. list-table::
   :header-rows: 1

   * - Entry
     - Contains
   * - ``text_bytes``, ``text_crc32``
     - size and crc32 of the text table that the cache was written from
   * - ``device``, ``type``, ``corner``
     - as the table's header names them
   * - ``header``
     - the table's own header lines, as keys and values
   * - ``columns``
     - the 19 quantities in their order
   * - ``axes``
     - the values of each axis
   * - ``rows``
     - the number of grid points
   * - ``payload_bytes``, ``payload_crc32``
     - size and crc32 of the rows, which follow the header as the reader holds them (Lookup below), 152 bytes a grid point

A load from the cache reads the text once to check its size and crc32, and checks that the kit is installed, as a load of the text does. A cache that does not match is refused with an error, never passed over for the text, because a load that silently took 40 times as long would hide the fault. The message names ``bin/diopter cache FOLDER``.

.. list-table::
   :header-rows: 1

   * - Error code
     - The cache
   * - DIOPTER CACHE STALE
     - was written from a text of another size or crc32
   * - DIOPTER CACHE TRUNCATED
     - is cut short in its header or its rows
   * - DIOPTER CACHE CHECKSUM
     - has rows whose crc32 does not match
   * - DIOPTER CACHE GARBLED
     - is not a cache, has a damaged header or is longer than its header says
   * - DIOPTER CACHE FORMAT
     - has another format version
   * - DIOPTER CACHE DEVICE, DIOPTER CACHE CORNER
     - holds another device or corner than the one asked for
   * - DIOPTER CACHE COLUMN
     - holds other columns than the reader takes

The figures below come from the 18 tables of one build, read by main at f61a345 (its tree exported with ``git archive``) and by h22-cache at 1d33461, while other work ran on the machine's other cores. Each load ran alone on core 2 (``taskset -c 2 tclsh study/table_loading.tcl build/tables nmos tt text``, with ``cache`` for the cache and ``pmos`` for the pmos table) three times, and the table gives the median. Memory is the growth of the process's resident set over the load. Each lookup figure is the least of five batches of 4,000 lookups, at four fixed points between grid values or at 20,000 points spread over the grid with seed 1. The prediction is ``taskset -c 2,3 bin/diopter predict signoff/tia.limits.toml design/tia/point.txt tt build/tables design/tia/wiring_fit.txt`` under ``/usr/bin/time``, and both trees printed the same figures.

.. list-table::
   :header-rows: 1

   * - Measurement
     - main f61a345
     - h22-cache 1d33461
   * - nmos tt, load from text
     - 8.33 s
     - 8.00 s
   * - nmos tt, load from cache
     -
     - 0.20 s
   * - pmos tt, load from text
     - 0.88 s
     - 0.80 s
   * - pmos tt, load from cache
     -
     - 0.03 s
   * - nmos tt, memory held after a load from text (most during it)
     - 145 MB (227 MB)
     - 93 MB (183 MB)
   * - nmos tt, memory held after a load from cache
     -
     - 74 MB
   * - nmos tt, lookup of every quantity at the fixed points
     - 144 us
     - 164 us
   * - nmos tt, lookup of ``id_w`` at the fixed points
     - 83 us
     - 93 us
   * - nmos tt, lookup of every quantity at the spread points
     - 231 us
     - 201 us
   * - pmos tt, lookup of every quantity at the fixed points
     - 99 us
     - 113 us
   * - pmos tt, lookup of ``id_w`` at the fixed points
     - 60 us
     - 67 us
   * - pmos tt, lookup of every quantity at the spread points
     - 134 us
     - 130 us
   * - prediction at tt, wall time (most memory)
     - 9.29 s (239 MB)
     - 0.53 s (92 MB)

Of the 0.20 s of an nmos cache, 0.07 s go to the crc32 of the text. A lookup at the fixed points takes 11 to 14 % longer than on main. Main kept every row that a lookup had read as a parsed list, so the same rows came back ready the next time, whereas the byte array is unpacked at every lookup. At the spread points, where main parsed a new line of text for most rows, the byte array is as fast or faster.

The optimiser builds a context before its first evaluation, with the nine corners' tables and the thermal factors and geometry corrections at its start (Optimiser, section Geometry during the search). ``tclsh study/evaluation_timing.tcl build/tables FOLDER`` times the context and five evaluations of the committed optimum. On main at f61a345 (core 6) the context took 85.3 s and an evaluation 0.914 s. With the cache and the corrections (core 7, tree 991ec2a with the script) the context took 6.88 s and an evaluation 1.007 s, so an evaluation costs 10 % more, from the slower lookups at fixed points and the corrections' arithmetic. ``bin/diopter predict`` at tt with the wiring of design/tia/wiring_fit.txt took 9.59 s before and 0.75 s after, with its two device runs.

The figures above were taken on the grid before the present one. On the present grid, with twice the rows, the same runs on core 6 at commit 3d3bf4f gave an nmos load of 15.22 s from the text and 0.40 s from the cache (154 MB held), a pmos load of 1.69 s and 0.05 s, and lookups of every quantity of 147 us at the fixed points and 239 us at the spread points from the cache. The optimiser's context took 8.39 s and an evaluation 0.980 s (core 7). So every table still loads in well under 2 s.

Lookup
------

A lookup interpolates multilinearly over the four axes. Along the length axis the nine entries of the capacitance matrix are interpolated in L itself, because their channel part grows in proportion to L, and every other column in ln L. ID/W, gm/gds, fT and gds/W are interpolated in their logarithms, because they vary exponentially in weak inversion. Every other column is interpolated linearly, and so is a logarithmic column wherever a grid value on the way is not positive (between VDS = 0 and 10 mV). A point outside the grid is an error, never an extrapolation.

The reader holds the grid as one byte array of little-endian doubles, the 19 quantities of each grid point in column order and the points in grid order with VBS fastest. A lookup unpacks only its corners' rows, and of each row only the columns from the first to the last that it asks for. An nmos table then takes 74 MB in memory on the grid before and 154 MB on the present grid. As lists of numbers it took more than 1.5 GB, which ran the 8-core CI out of memory once the planted faults ran their checks side by side, and as lines of text about 150 MB. The text is read a line at a time and no line is kept, because Tcl does not hand the memory of half a million small strings back to the system.

The inverse lookup takes gm/ID, L, VDS and VBS and returns VGS and every quantity there. It takes gm/ID on the VGS grid and solves the crossing nearest strong inversion on the interpolant, which is linear in VGS between two grid values. A gm/ID that the table does not reach is an error.

::

    $ bin/diopter lookup build/tables nmos tt l_um=0.13 gm_id=12 vds=0.6 vbs=-0.4
    vgs      = 0.568201
    id_w     = 11.7227
    gm_id    = 12
    gm_gds   = 15.0437
    ft       = 16.6374
    ...

Acceptance
----------

``make check-tables`` compares the tables with direct ngspice operating points of the reference device. It draws 20 points with Tcl's own generator and the fixed seed 3, each with a random device and corner, L drawn evenly in ln L from 0.13 to 2 um, VGS from 0.3 to 1.2 V, VDS from 0.05 to 1.2 V and, for nmos, VBS from -0.8 to 0. Four fixed points are added:

.. list-table::
   :header-rows: 1

   * - Point
     - Device and corner
     - L, VGS, VDS, VBS
     - Compares
   * - f1
     - nmos, tt
     - 0.14 um, 0.6125, 0, 0
     - gds/W and Cgg/W
   * - f2
     - pmos, ss_cold
     - 0.13 um, 0.6375, 0, 0 (M4)
     - gds/W and Cgg/W
   * - f3
     - nmos, ss_cold
     - 0.13 um, 0.8875, 0.5125, -0.8
     - every column
   * - f4
     - pmos, tt
     - 0.13 um, 1.2, 0.085, 0 (M6)
     - every column

Every column must lie within 3 % of the direct value. An entry of the capacitance matrix is judged relative to the diagonal of its row, because the transcapacitances pass through zero. A point that misses must stand in signoff/pending as ``diopter:tables:LABEL`` with its figures, and a listed point that no longer misses fails the check too.

The check also runs a second simulation at tt, one nmos and one pmos point, where the quantities are formed from AC currents at 100 MHz with one terminal excited at a time, and fT from the frequency where the short-circuit current gain falls to 1. This tests the formulas that turn PSP's operating point into the columns, which the 3 % comparison shares with the tables and so cannot see. The AC figures must lie within 10 %, PSP's own unity-gain frequency within 1 % and the gain crossing within 20 %.

With the fixed seed every point passed. The errors of the 20 random points were as follows (``tclsh bin/diopter check-tables signoff/tia.limits.toml build/tables-fine build/check-tables signoff/pending`` at 9d6c117, on tables built there):

.. list-table::
   :header-rows: 1

   * - Column
     - Worst
     - Median
   * - id_w
     - 0.39 %
     - 0.08 %
   * - gm_id
     - 0.22 %
     - 0.05 %
   * - gm_gds
     - 1.01 %
     - 0.10 %
   * - ft
     - 0.52 %
     - 0.08 %
   * - gds_w
     - 0.81 %
     - 0.10 %
   * - vdsat
     - 0.07 %
     - 0.01 %
   * - cgg_w
     - 0.24 %
     - 0.01 %
   * - cdg_w
     - 0.23 %
     - 0.03 %
   * - cdd_w
     - 0.33 %
     - 0.02 %
   * - cds_w
     - 0.20 %
     - 0.03 %
   * - css_w
     - 0.28 %
     - 0.01 %

The other matrix entries stayed under 0.3 %, and the overlaps and junctions under 0.2 %. On the grid before, the worst were 2.79 % (ft) and 2.41 % (cds_w). The fixed points f3 and f4 stayed under 0.2 %. Note that f1 and f2 now lie on grid values (L = 0.14 um, VGS = 0.6125 and 0.6375 V), so they check the stored rows at VDS = 0 and no longer any interpolation. The L values 1.15, 1.45 and 1.80 um were added after the first run, in which seed 3 missed on cdg_w and cds_w at L = 1.17 um, and the score runs with seeds 7 and 11 missed the same way between 1.0 and 2.0 um. So seed 3 was not kept apart from the choice of those three lines of the grid. The present grid was not tuned on seed 3.

Scores
~~~~~~

``make check-tables SEED=N COUNT=M`` (``bin/diopter check-tables LIMITS TABLES FOLDER PENDING ?SEED? ?COUNT?``) runs the same comparison as a score of M random points drawn with seed N, and the fixed points and the second simulation run with it. A score lists every miss and fails only where a point could not be looked up, because such a point leaves the score incomplete. For each quantity it prints the worst, the 99th percentile and the median error over the random points and how many of them lie above 1 % and above 3 %, and then how many points have any quantity above each. The 99th percentile is taken by nearest rank, so it is always one of the errors (the third worst of 200, the worst of 20). Without COUNT a score draws 20 points. A count must be a whole number of at least 1. A count without a seed fails, because the gate always draws its own 20 points with seed 3, and ``SEED=3 COUNT=200`` scores the gate's own seed instead. An empty SEED or COUNT counts as not given, which is how make passes them.

On the grid before the present one, 61 of the 200 points of seed 5 had a quantity above 1 %. Most of them (44) had their worst error in cds_w or cdg_w at L from 0.4 to 1.9 um, at every bias and corner. The channel part of these entries grows in proportion to L, and a column that is linear in L but interpolated in ln L is off between two lengths, here by up to 3.2 % of Cdd between 0.8 and 1.0 um. Because Cdd is small in saturation, the drain row shows this most. Most of the rest were gds_w, fT and ID/W with VGS under 0.55 V, where log ID bends as the device leaves weak inversion and 25 mV steps are too coarse, at lengths under 0.2 um, and gds_w at VDS from 0.1 to 0.3 V, where gds in weak inversion turns from its exponential fall to channel-length modulation. Only 14 of the 61 lay under VGS = 0.45 V, and 18 at a cold corner.

The present lookup and grid answer each of these in turn: the capacitance matrix in L itself (Lookup above), the finer VGS and VDS steps, and nine more lengths. The grid was tuned on seed 5, also with its 1000-point draw, whose first 200 points are the 200-point draw and which shows the rarer misses. Seed 23 was run only after the grid was fixed. Each cell below gives the worst, the 99th percentile and the median error in percent over 200 points:

.. list-table::
   :header-rows: 1

   * - Column
     - Seed 5, grid before
     - Seed 5, present
     - Seed 23, grid before
     - Seed 23, present
   * - id_w
     - 2.20 / 1.32 / 0.17
     - 0.70 / 0.41 / 0.08
     - 2.15 / 1.60 / 0.14
     - 0.58 / 0.43 / 0.07
   * - gm_id
     - 0.77 / 0.44 / 0.09
     - 0.27 / 0.16 / 0.05
     - 0.86 / 0.59 / 0.07
     - 0.31 / 0.18 / 0.04
   * - gm_gds
     - 1.04 / 0.97 / 0.12
     - 0.82 / 0.71 / 0.07
     - 4.40 / 1.18 / 0.11
     - 0.92 / 0.71 / 0.06
   * - ft
     - 2.71 / 1.42 / 0.14
     - 0.61 / 0.53 / 0.06
     - 2.13 / 1.87 / 0.14
     - 0.64 / 0.57 / 0.07
   * - gds_w
     - 2.80 / 1.94 / 0.13
     - 0.76 / 0.62 / 0.07
     - 2.87 / 2.51 / 0.13
     - 0.65 / 0.58 / 0.08
   * - vdsat
     - 0.47 / 0.40 / 0.01
     - 0.18 / 0.10 / 0.01
     - 0.38 / 0.26 / 0.01
     - 0.10 / 0.07 / 0.01
   * - cgg_w
     - 0.83 / 0.74 / 0.17
     - 0.22 / 0.13 / 0.01
     - 0.99 / 0.92 / 0.16
     - 0.27 / 0.15 / 0.01
   * - cdg_w
     - 2.79 / 2.45 / 0.41
     - 0.57 / 0.52 / 0.03
     - 4.58 / 2.68 / 0.45
     - 1.37 / 0.54 / 0.02
   * - cdd_w
     - 0.84 / 0.67 / 0.02
     - 0.83 / 0.36 / 0.01
     - 2.29 / 1.65 / 0.02
     - 0.92 / 0.40 / 0.01
   * - cds_w
     - 3.20 / 2.73 / 0.26
     - 0.66 / 0.48 / 0.02
     - 5.34 / 2.91 / 0.33
     - 1.59 / 0.44 / 0.02
   * - css_w
     - 0.73 / 0.67 / 0.15
     - 0.27 / 0.15 / 0.01
     - 1.57 / 0.75 / 0.14
     - 0.48 / 0.19 / 0.01
   * - points above 1 %
     - 61
     - 0
     - 73
     - 1
   * - points above 3 %
     - 1
     - 0
     - 3
     - 0

The other matrix entries of the present grid stayed under 0.5 % with either seed, against up to 1.34 % on the grid before. The one point of seed 23 above 1 % is a pmos at ss_cold (L = 1.89 um, VGS = 0.38 V, VDS = 0.49 V) with cds_w at 1.59 % and cdg_w at 1.37 %. Its error lies along VGS. In weak inversion the drain row still curves in VGS more than a linear interpolation between values 12.5 mV apart follows, relative to the small Cdd there. In the 1000-point draw of seed 5, 3 points lay above 1 % (worst 1.33 %, gm_gds) and none above 3 %.

The runs were ``tclsh bin/diopter check-tables signoff/tia.limits.toml TABLES build/check-tables signoff/pending SEED 200`` (and ``5 1000``). The grid before is main's tables, built with the sweep of f61a345 and scored at 4033f17, and the present one is the tables built at 9d6c117 by ``tclsh bin/diopter tables signoff/tia.limits.toml build/tables-fine`` and scored there.

In the second simulation the nmos drain row is off its AC currents by up to 4.3 % (cdg_w), while the pmos stays within 0.2 %. The difference is the nmos model's internal source resistance, which the AC currents see and the operating point's capacitances leave out (gm x RS x Cgs is about 0.4 fF against a Cdg of 6.3 fF). The gain crossing lies 12 % above gm / (2 pi Cgg), as the drain's share of the gate charge predicts.

Geometry
--------

The tables describe 5 um fingers at two per device, and a per-width scaling carries the edge effects of other fingers wrongly. Narrow fingers change the current, and the finger count changes the overlaps and the source and drain junctions per width, because the kit computes the diffusion areas from the number of fingers. ``make study-geometry`` (study/geometry_axis.tcl) runs single devices at tt with VGS = VDS = 0.6 V. Against a 5 um finger, one nmos finger of 0.5 um at L = 0.13 um carries 36.7 % less ID/W, and one pmos finger of 0.5 um at L = 0.5 um 16.2 % more. At a fixed 5 um finger the finger count leaves ID/W alone but moves Cdd/W by +35.5 % (one finger) to -9.6 % (six) and Css/W by +8.6 % to -20.3 % (nine) against two fingers.

Two remedies were weighed. A finger-width axis at 0.3, 0.5, 1, 2, 5 and 10 um, interpolated in ln W, lies within 1.73 % of the devices' own runs in ID/W (a 0.4 um finger) and within 0.3 % in gm/ID and the capacitances at the widths between (same study). It would still need a second axis for the finger count, whose effect on the junctions is not smooth (odd and even counts share their diffusions differently), so the tables would grow by about 6 x 6 = 36 times, which puts the build of the present grid at about five hours on CI's two cores (36 times 8 min 23 s) against its 60 minutes, and one corner's nmos table at about 5.5 GB in memory even as binary doubles. A correction from one ngspice run per corner costs 0.17 s a run (study/geometry_sizing.tcl), holds every device at exactly its own W, L and finger count, and leaves the tables' interpolation in bias as its only error. The tool takes the correction, as Prediction, section Geometry, describes. Its cost in the optimiser is given in Optimiser, section Geometry during the search.

The table check scores the correction as well. Beside its random points it draws as many points at the geometries of the committed blocks' transistors (the TIA's eight and the CTLE's two, taken in turn, each at its own W, L and finger count, at a random corner and bias of the same region). Each device runs beside the reference device at that bias and again at a near bias, up to 50 mV away in VGS and in VDS. The device's own operating point is compared with the table as it stands, with the table carried to the device's fingers by the correction from the same bias, and with the correction taken at the near bias, as the optimiser holds a correction while the bias moves. Where the correction is taken at the bias it is used at, the corrected error is the tables' own interpolation error at those lengths and biases, so only the third view can show a correction that does not carry. In the tool the correction of a prediction comes from the last device run of the DC loop, less than 1 mV away. This is a score in every run, the gate's as well, and it fails only where a point has no lookup. At commit 217884b (``make check-tables SEED=N COUNT=200``) the worst, 99th-percentile and median errors in percent over 200 points were:

.. list-table::
   :header-rows: 1

   * - Column
     - Seed 5, reference device
     - Seed 5, corrected
     - Seed 5, carried 50 mV
     - Seed 23, reference device
     - Seed 23, corrected
     - Seed 23, carried 50 mV
   * - id_w
     - 94.04 / 68.19 / 0.38
     - 0.64 / 0.43 / 0.06
     - 7.12 / 3.34 / 0.12
     - 85.65 / 79.17 / 0.40
     - 1.12 / 0.80 / 0.06
     - 10.63 / 6.44 / 0.11
   * - gm_id
     - 8.70 / 6.91 / 0.11
     - 0.31 / 0.21 / 0.04
     - 2.26 / 1.78 / 0.05
     - 11.50 / 7.32 / 0.14
     - 0.42 / 0.27 / 0.04
     - 4.92 / 3.84 / 0.04
   * - gds_w
     - 92.85 / 67.68 / 0.35
     - 0.72 / 0.50 / 0.03
     - 9.47 / 4.50 / 0.07
     - 86.01 / 78.94 / 0.31
     - 0.93 / 0.71 / 0.05
     - 14.39 / 8.81 / 0.09
   * - vdsat
     - 4.83 / 4.39 / 0.07
     - 0.09 / 0.08 / 0.01
     - 1.48 / 0.78 / 0.01
     - 6.46 / 4.04 / 0.10
     - 0.17 / 0.12 / 0.01
     - 1.85 / 1.57 / 0.01
   * - cgg_w
     - 16.61 / 16.17 / 7.94
     - 0.26 / 0.05 / 0.00
     - 0.52 / 0.23 / 0.01
     - 17.05 / 16.50 / 8.83
     - 0.18 / 0.09 / 0.00
     - 1.56 / 0.56 / 0.01
   * - cdd_w
     - 27.92 / 27.44 / 9.01
     - 0.10 / 0.06 / 0.00
     - 0.25 / 0.18 / 0.02
     - 27.83 / 27.21 / 9.22
     - 0.22 / 0.13 / 0.00
     - 0.27 / 0.23 / 0.03
   * - css_w
     - 34.93 / 30.61 / 11.98
     - 0.34 / 0.06 / 0.01
     - 0.51 / 0.30 / 0.01
     - 30.78 / 30.40 / 12.56
     - 0.13 / 0.11 / 0.01
     - 1.46 / 0.59 / 0.01

The other matrix entries stayed under 15 % on the reference device, under 0.31 % corrected and under 1.7 % carried. The largest errors of the reference device are in ID/W and gds/W of the CTLE's 2 um nmos fingers (M1 and M2) in weak inversion, and in the capacitances of every device, whose median error is 8 to 12 %. Corrected at the same bias one point of seed 23 lies above 1 % (id_w, 1.12 %). Carried over 50 mV the current and gds keep a median error near 0.1 % but reach 7 to 14 % at their worst, so a correction should not be held far from the bias it was taken at.

Design chart
------------

.. image:: gmid_chart.png

The chart gives ID/W and fT against gm/ID at VDS = 0.6 V and VBS = 0 for both devices at tt, ss and ff (27 degrees C), at L = 0.13 and 0.5 um. Each curve runs from VGS = 1.2 V down to where gm/ID turns over in weak inversion. ``make chart`` draws it from the tables (study/gmid_chart.tcl writes the data, study/gmid_chart.gp plots it with gnuplot). At L = 0.13 um and gm/ID = 12 the nmos gives 12.9 uA/um and 18.2 GHz, and the pmos 6.4 uA/um and 9.8 GHz (``bin/diopter lookup`` at tt).
