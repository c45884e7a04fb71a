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
     - 0.13, 0.15, 0.18, 0.20, 0.22, 0.24, 0.27, 0.30, 0.33, 0.40, 0.50, 0.65, 0.80, 1.00, 1.15, 1.30, 1.45, 1.60, 1.80 and 2.00 um
   * - VGS (``vgs``)
     - 0 to 1.2 V in 25 mV steps
   * - VDS (``vds``)
     - 0 to 0.1 V in 10 mV steps, then 0.125 to 1.2 V in 25 mV steps
   * - VBS (``vbs``)
     - nmos 0 to -0.8 V in 0.1 V steps, pmos 0 only

The fine VDS steps near 0 are there for the triode devices (M4 at exactly 0, M6 near 0.1 V). M2 is the only device whose source sits above its bulk, by up to 0.67 V at ss_cold, so only the nmos tables carry a VBS axis. Every pmos of the TIA has its bulk at its own source. For pmos the voltages are stored as source-referred magnitudes (VSG, VSD), so both tables read the same way. An nmos table has 485,100 rows (about 82 MB) and a pmos table 53,900.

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

At VDS = 0 no current flows. There ID/W, gm/gds and fT are stored as exactly 0 (PSP gives gm near -3e-11 S), and gm/ID is stored as its limit, which the sweep takes at VDS = 1 mV. M4 is described by ``gds_w`` there. At ss_cold with VSG = 0.6375 V its 15 um give 1.08 mS, or 930 ohm (``bin/diopter lookup build/tables pmos ss_cold l_um=0.13 vgs=0.6375 vds=0 vbs=0``).

Each file starts with a header that names the device, its type, corner, process, temperature, reference width and fingers, the kit, its version (the date of its changelog and a digest of cornerMOSlv.lib) and the command that made it. The reader rejects a missing column, a column out of order, a garbled or non-finite number, a truncated file, a grid point given twice, an unknown device, a table of another device or corner than the one asked for, and a kit that is not installed.

The sweep
---------

``bin/diopter tables LIMITS FOLDER`` writes its own decks. Each deck holds one reference device per length on shared nodes, so one nested DC sweep (VGS inside VDS) covers every length, and ``alter`` steps VBS between sweeps. The corners come from the ``[[corner]]`` tables of the locked limits, and each process must be a section of the kit's cornerMOSlv.lib. The kit's .spiceinit is copied beside each deck. ngspice runs single-threaded, one run folder a worker, with as many workers as cores, and the conversion of each sweep into a table runs as its own process in the same pool.

``time make tables`` took 1 min 20 s on 8 cores. In a clean clone whose CI run was held to two cores (``taskset -c 0,1 bash .ci/run``) the same build took 3 min 44 s, against the budget of 11 minutes on two cores. Each job also writes its table's cache (see Loading), which reads the text back once. With the caches, ``taskset -c 2,3 tclsh bin/diopter tables signoff/tia.limits.toml build/tables-e2e`` took 4 min 40 s at 4a33311 while other work ran on the other cores. Its tables matched those of an earlier build apart from the command line in their headers, and so did the rows of its caches.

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

Lookup
------

A lookup interpolates multilinearly over the four axes, in ln L along the length axis. ID/W, gm/gds, fT and gds/W are interpolated in their logarithms, because they vary exponentially in weak inversion. Every other column is interpolated linearly, and so is a logarithmic column wherever a grid value on the way is not positive (between VDS = 0 and 10 mV). A point outside the grid is an error, never an extrapolation.

The reader holds the grid as one byte array of little-endian doubles, the 19 quantities of each grid point in column order and the points in grid order with VBS fastest. A lookup unpacks only its corners' rows, and of each row only the columns from the first to the last that it asks for. An nmos table then takes 74 MB in memory. As lists of numbers it took more than 1.5 GB, which ran the 8-core CI out of memory once the planted faults ran their checks side by side, and as lines of text about 150 MB. The text is read a line at a time and no line is kept, because Tcl does not hand the memory of half a million small strings back to the system.

The inverse lookup takes gm/ID, L, VDS and VBS and returns VGS and every quantity there. It takes gm/ID on the VGS grid and solves the crossing nearest strong inversion on the interpolant, which is linear in VGS between two grid values. A gm/ID that the table does not reach is an error.

::

    $ bin/diopter lookup build/tables nmos tt l_um=0.13 gm_id=12 vds=0.6 vbs=-0.4
    vgs      = 0.56854
    id_w     = 11.7496
    gm_id    = 12
    gm_gds   = 15.0589
    ft       = 16.6658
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

Every column must lie within 3 % of the direct value. An entry of the capacitance matrix is judged relative to the diagonal of its row, because the transcapacitances pass through zero. A point that misses must stand in signoff/pending as ``diopter:tables:LABEL`` with its figures, and a listed point that no longer misses fails the check too. ``make check-tables SEED=N`` runs the same check with another seed as a score, which lists its misses and fails nothing.

The check also runs a second simulation at tt, one nmos and one pmos point, where the quantities are formed from AC currents at 100 MHz with one terminal excited at a time, and fT from the frequency where the short-circuit current gain falls to 1. This tests the formulas that turn PSP's operating point into the columns, which the 3 % comparison shares with the tables and so cannot see. The AC figures must lie within 10 %, PSP's own unity-gain frequency within 1 % and the gain crossing within 20 %.

With the fixed seed every point passed. The errors of the 20 random points were as follows (``make check-tables``):

.. list-table::
   :header-rows: 1

   * - Column
     - Worst
     - Median
   * - id_w
     - 1.57 %
     - 0.22 %
   * - gm_id
     - 0.49 %
     - 0.12 %
   * - gm_gds
     - 1.41 %
     - 0.14 %
   * - ft
     - 2.79 %
     - 0.17 %
   * - gds_w
     - 1.92 %
     - 0.18 %
   * - vdsat
     - 0.19 %
     - 0.02 %
   * - cgg_w
     - 1.36 %
     - 0.23 %
   * - cdg_w
     - 2.18 %
     - 0.38 %
   * - cds_w
     - 2.41 %
     - 0.25 %
   * - css_w
     - 1.73 %
     - 0.14 %

The other matrix entries stayed under 1.7 %, and the overlaps and junctions under 0.2 %. The fixed points stayed under 0.7 %. Note that the L values 1.15, 1.45 and 1.80 um were added after the first run, in which seed 3 missed on cdg_w and cds_w at L = 1.17 um, and the score runs with seeds 7 and 11 missed the same way between 1.0 and 2.0 um. So seed 3 was not kept apart from the choice of those three lines of the grid.

In the second simulation the nmos drain row is off its AC currents by up to 4.3 % (cdg_w), while the pmos stays within 0.2 %. The difference is the nmos model's internal source resistance, which the AC currents see and the operating point's capacitances leave out (gm x RS x Cgs is about 0.4 fF against a Cdg of 6.3 fF). The gain crossing lies 12 % above gm / (2 pi Cgg), as the drain's share of the gate charge predicts.

Geometry
--------

The tables describe 5 um fingers at two per device, and a per-width scaling carries the edge effects of other fingers wrongly. Narrow fingers change the current, and the finger count changes the overlaps and the source and drain junctions per width, because the kit computes the diffusion areas from the number of fingers. ``make study-geometry`` (study/geometry_axis.tcl) runs single devices at tt with VGS = VDS = 0.6 V. Against a 5 um finger, one nmos finger of 0.5 um at L = 0.13 um carries 36.7 % less ID/W, and one pmos finger of 0.5 um at L = 0.5 um 16.2 % more. At a fixed 5 um finger the finger count leaves ID/W alone but moves Cdd/W by +35.5 % (one finger) to -9.6 % (six) and Css/W by +8.6 % to -20.3 % (nine) against two fingers.

Two remedies were weighed. A finger-width axis at 0.3, 0.5, 1, 2, 5 and 10 um, interpolated in ln W, lies within 1.73 % of the devices' own runs in ID/W (a 0.4 um finger) and within 0.3 % in gm/ID and the capacitances at the widths between (same study). It would still need a second axis for the finger count, whose effect on the junctions is not smooth (odd and even counts share their diffusions differently), so the tables would grow by about 6 x 6 = 36 times, which puts the build at over two hours on CI's two cores (36 times 3 min 44 s) against its 60 minutes, and one corner's nmos table at about 3 GB in memory even as binary doubles. A correction from one ngspice run per corner costs 0.17 s a run (study/geometry_sizing.tcl), holds every device at exactly its own W, L and finger count, and leaves the tables' interpolation in bias as its only error. The tool takes the correction, as Prediction, section Geometry, describes. Its cost in the optimiser is given in Optimiser, section Geometry during the search.

Design chart
------------

.. image:: gmid_chart.png

The chart gives ID/W and fT against gm/ID at VDS = 0.6 V and VBS = 0 for both devices at tt, ss and ff (27 degrees C), at L = 0.13 and 0.5 um. Each curve runs from VGS = 1.2 V down to where gm/ID turns over in weak inversion. ``make chart`` draws it from the tables (study/gmid_chart.tcl writes the data, study/gmid_chart.gp plots it with gnuplot). At L = 0.13 um and gm/ID = 12 the nmos gives 12.9 uA/um and 18.2 GHz, and the pmos 6.4 uA/um and 9.8 GHz (``bin/diopter lookup`` at tt).
