Prediction
==========

``diopter predict`` turns an operating point of the TIA into its figures at any corner, from the device tables (doc/tables.rst) and the relations (doc/derivation.rst) alone. The prediction check holds those figures against ngspice on the same schematic at the nine corners, and so tells how far the tool's own view of the circuit can be trusted before it sizes anything.

Point file
----------

A point file describes the design at one corner, the way the optimiser will search it. M1, M2, M3, M5 and M7 are given by gm/ID and ID, and the triode devices M4, M6 and M8 by a resistance (VDS/ID where a current flows, 1/gds at VDS = 0). Every device also has its L and finger count. The header names the grid of the tables that the widths are sized on (``# grid first`` or ``# grid full``, Device tables, section Grid), and a point that names none was written on the first grid. design/tia/point.txt holds the optimiser's point at tt. ``diopter size`` writes it with the sizes (doc/optimise.rst), and ``make check-sizes`` fails when it no longer matches the optimiser's point. ``make point`` writes the schematic's own operating point in the same form to build/point/schematic.txt.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Contains
   * - ``device``, ``type``
     -
     - M1 to M8, nmos or pmos
   * - ``l_um``, ``nf``
     - um
     - length and finger count
   * - ``gm_id``, ``id_ua``
     - 1/V, uA
     - of M1, M2, M3, M5 and M7, with ``-`` for the others
   * - ``r_ohm``
     - ohm
     - of M4, M6 and M8, with ``-`` for the others

The reader rejects a missing or unknown device, a garbled number, a device of the wrong type, a point without its corner, and M1 or M3 with another current than M2, since the three share one branch.

How the prediction works
------------------------

At the point's own corner the gm/ID-sized devices fix the nodes: V(in) is VGS5, V(n2) is V(in) plus VGS2, V(n3) is VGS1 and V(out) is vdd minus VSG3, each found by inverting its table at its own VDS and VBS. These are iterated until the nodes settle, because every VDS depends on them. M6, M7 and M8 then take their widths from their currents at those nodes, and M4 from its resistance at VDS = 0. The resistances of M6 and M8 follow from those nodes, so the point file's own values are only reported beside the ones the nodes imply (455 against 452 ohm for M6 and 1606 against 1706 ohm for M8 at tt, where V(n3) is 17 mV off). At every other corner the widths stay fixed and the DC loop is solved again by Newton's method on the four node equations (at out, in, n2 and n3), as a real die would move.

At the solved point each device gets its gm, gds, gmb and its 3 x 3 capacitance matrix from the tables, scaled by its width. gmb is taken along the VBS axis, and only M2 needs it. The tables describe the reference device, 10 um in two fingers of 5 um, so each device is then carried to its own fingers by a correction from one ngspice run per corner (section Geometry below). The tool then solves the small-signal network of in, n2, n3, out and g3 with the 200 fF photodiode and the 30 fF load of the benches, from 1 MHz to 200 GHz, for the transimpedance, the input impedance, the bandwidth and the peaking. The input noise is found on the same network. Each device's drain noise comes from PSP's own ``sid`` in the same run, and is carried to out and divided by the transimpedance before it is averaged over 0.1 to 5 GHz. The relations (R_in3, Z_T, f-3dB, the noise and L1) are evaluated at the same point. Their gamma is PSP's drain noise over 4kT gm, weighted by gm over the gm/ID-sized devices.

Geometry
--------

The run places every device at its own W, L and finger count beside a reference device of the same L, both on the same nodes, which voltage sources hold at the predicted bias. From the two operating points the tool forms, per device, the ratio of own to reference per width of ID, gm, gds and gmb, and the difference per width of VDSsat and of each entry of the capacitance matrix, overlaps and junctions included. The capacitances pass through zero, so they are shifted rather than scaled. The tables' values are then multiplied by the ratios and shifted by the differences, so the DC currents, the conductances and the capacitances are those of the device as drawn, while the interpolation in bias stays the tables'. Where no current flows (M4 at VDS = 0) the current and gm take the ratio of gds.

The correction depends on the bias, so the DC loop is solved first with the reference device, the run is made at that point, and the loop is solved again with the corrections. This repeats until no node moves by 1 mV, which takes two runs on the adopted sizes at every corner, and the prediction fails if four runs do not settle it. One run of 16 devices takes about 0.1 s of ngspice. ``diopter predict`` prints each device's current ratio (``id_ratio_m1`` and so on) and the number of runs (``device_runs``). At tt on the adopted sizes the current ratios lie between 0.97 (M7, one finger of 3.6 um) and 1.001, so most of the correction lies in the capacitances, where the finger count sets the source and drain areas.

::

    $ bin/diopter predict signoff/tia.limits.toml design/tia/point.txt ss_cold build/tables
    Prediction at ss_cold
    v_in         = 0.47676
    ...
    bw_ghz       = 4.532
    peaking_db   = 5.0996

The prediction check
--------------------

``make check-predict`` predicts at the nine corners, each corner in its own process so that the table loads share the cores, and runs ngspice on cells/tia.spice with the tool's own decks (an operating point, an AC sweep and a noise run). Every node voltage must lie within 30 mV, the peaking within 0.6 dB (30 % of its 2 dB row, because a flat response reads 0 dB) and every other figure within 30 %. L1 is formed on the ngspice side by the same relation from ngspice's own operating point, because an AC measurement at out also sees the output node's capacitance, whose C/gm3² is larger than L1 itself. A miss must stand in signoff/pending as ``diopter:predict:CORNER:FIGURE`` with both numbers, and a listed row that no longer misses fails the check too.

On the optimiser's sizes every figure of the network solve lies within its tolerance at every corner but the peaking at ff_hot. From ``make check-predict`` (predicted / ngspice):

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - Bandwidth (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - Noise (pA/rtHz)
     - Worst node
   * - tt
     - 47.60 / 47.94
     - 5.63 / 5.61
     - 1.16 / 0.95
     - 80.0 / 83.3
     - 19.74 / 19.03
     - 18.0 mV
   * - tt_cold
     - 47.27 / 47.62
     - 5.69 / 5.67
     - 1.32 / 1.11
     - 84.6 / 88.2
     - 18.62 / 17.94
     - 19.2 mV
   * - tt_hot
     - 48.01 / 48.33
     - 5.38 / 5.36
     - 0.81 / 0.64
     - 80.0 / 82.9
     - 20.79 / 20.04
     - 16.3 mV
   * - ss
     - 49.34 / 49.70
     - 4.68 / 4.66
     - 1.89 / 1.61
     - 111.0 / 115.8
     - 19.58 / 18.68
     - 18.2 mV
   * - ss_cold
     - 48.93 / 49.29
     - 4.76 / 4.75
     - 2.64 / 2.36
     - 120.2 / 125.4
     - 18.64 / 17.79
     - 19.4 mV
   * - ss_hot
     - 49.65 / 50.00
     - 4.54 / 4.51
     - 1.21 / 0.96
     - 106.4 / 110.6
     - 20.70 / 19.72
     - 16.6 mV
   * - ff
     - 46.01 / 46.32
     - 6.76 / 6.75
     - 0.78 / 0.64
     - 60.4 / 62.6
     - 20.34 / 19.78
     - 16.5 mV
   * - ff_cold
     - 45.56 / 45.88
     - 6.98 / 6.96
     - 0.90 / 0.75
     - 61.2 / 63.6
     - 19.28 / 18.73
     - 17.6 mV
   * - ff_hot
     - 46.62 / 46.90
     - 6.21 / 6.21
     - 0.43 / 0.32
     - 63.6 / 65.7
     - 21.11 / 20.54
     - 14.6 mV

Z_T comes out 0.3 to 0.4 dB low and Z_in 3 to 4 % low at every corner, the bandwidth within 0.7 %, and every node within 19.4 mV. The peaking at ff_hot reads 0.43 dB against 0.32 dB, which is 33 % of a figure far under its limit. L1 misses at tt_cold (0.44 against 0.23 nH) and at ss_hot (1.20 against 0.60 nH), because at these sizes L1 is the difference of rds4 and 1/gm3, which nearly cancel. L1 is negative at tt, tt_hot and the three ff corners, where rds4 falls under 1/gm3 and M3 with M4 no longer behaves as an inductor, and it reaches 10 nH only at ss_cold. The three misses stand in signoff/pending. The single-pole f-3dB of eq. 31 and the noise relation, which missed on the first cut, now lie within 30 %.

On the adopted sizes of attempt 3 (Regulated-cascode TIA, section The adopted sizes), which carry R3, the prediction with the reference device alone gave Z_T within 0.1 dB, Z_in within 1 %, the noise within 1.7 % and every node within 16.1 mV at every corner, the bandwidth 2.8 to 4.2 % low and the peaking 0.3 to 0.5 dB low. With each device at its own fingers the bandwidth lies within 0.1 %, every node within 1.2 mV and the peaking within 0.06 dB at every corner. The table gives the peaking of both runs of ``make check-predict`` against ngspice on cells/tia.spice, before at commit f61a345 and after on the tree that adds the correction and the refined grid (Device tables, section Grid), at commit 16cd8a4.

.. list-table::
   :header-rows: 1

   * - Corner
     - ngspice (dB)
     - Reference device (dB)
     - Own fingers (dB)
     - Bandwidth error, before / after
     - Worst node, before / after
   * - tt
     - 1.01
     - 0.63 (-0.38)
     - 0.95 (-0.06)
     - -3.0 / +0.0 %
     - 13.7 / 1.0 mV
   * - tt_cold
     - 0.90
     - 0.45 (-0.46)
     - 0.84 (-0.06)
     - -3.4 / -0.0 %
     - 14.3 / 1.0 mV
   * - tt_hot
     - 0.70
     - 0.39 (-0.31)
     - 0.65 (-0.05)
     - -2.8 / +0.0 %
     - 12.3 / 1.1 mV
   * - ss
     - 1.25
     - 0.79 (-0.46)
     - 1.21 (-0.04)
     - -3.5 / -0.0 %
     - 14.5 / 1.0 mV
   * - ss_cold
     - 1.73
     - 1.23 (-0.50)
     - 1.68 (-0.05)
     - -4.2 / -0.1 %
     - 16.1 / 0.9 mV
   * - ss_hot
     - 0.97
     - 0.61 (-0.36)
     - 0.93 (-0.04)
     - -3.2 / +0.0 %
     - 13.0 / 1.0 mV
   * - ff
     - 0.35
     - 0.00 (-0.35)
     - 0.29 (-0.06)
     - -2.9 / +0.1 %
     - 12.2 / 1.1 mV
   * - ff_cold
     - 0.35
     - 0.08 (-0.27)
     - 0.29 (-0.06)
     - -2.9 / +0.0 %
     - 13.4 / 1.2 mV
   * - ff_hot
     - 0.00
     - 0.00 (0.00)
     - 0.00 (0.00)
     - -3.1 / +0.1 %
     - 11.1 / 1.1 mV

Z_T now lies within 0.1 % and the noise within 2.5 % at every corner. The peaking is still judged within 0.6 dB, because ff_hot is flat (0 dB on both sides) and 30 % of 0 dB allows nothing. L1 missed at seven corners with the reference device and now misses at two, -0.13 against 0.03 nH at ss_hot and -0.28 against -0.21 nH at ff_cold, because rds4 and 1/gm3 nearly cancel at these sizes. Those two stand in signoff/pending.

After extraction the comparison is with signoff's own run. ``bin/diopter predict`` with the wiring of design/tia/wiring_fit.txt gives the network without the wells' junctions as ``bw_bare_ghz`` and ``peaking_bare_db``, which is the view that signoff's extraction has (Regulated-cascode TIA, section Well junctions). Against ``signoff run signoff/tia.toml`` in a clean clone of commit f61a345, at tt the bandwidth is 5.91 GHz in signoff's run, 5.74 GHz (-3.0 %) with the reference device and 5.92 GHz (+0.0 %) with each device at its own fingers. The peaking is 1.42 dB in signoff's run, 1.48 dB (+0.06 dB) before and 1.63 dB (+0.21 dB) after. At the other eight corners the corrected bandwidth lies within 0.7 % of signoff's and the peaking within 0.21 dB (+0.19 dB at tt_cold, -0.21 dB at ff_hot, +0.02 dB at ss_cold), where the reference device put the bandwidth 2.5 to 3.6 % low and the peaking from 0.41 dB low (ss_cold) to 0.06 dB high. The after figures are of the same tree as the table above. So the correction removes the bandwidth error after extraction as well. The peaking error that is left, about 0.2 dB at tt, tt_cold and ff_hot, has not been traced. The extracted devices take their junction areas from the drawn diffusions, while the correction takes them from the kit's formula for the finger count, and that difference has not been measured.

On the hand-sized first cut the same check gave its bandwidth 5 to 7 % low at every corner and V(n3) up to 20.1 mV off, which fits the finger widths of that cut (M1's 1.4 um fingers and M7's 0.64 um finger against the tables' 5 um, ``diopter:tables:geometry``). The optimiser's sizes put most devices in fingers near 5 um, and the bandwidth error has gone. On that cut the single-pole f-3dB read 39 to 58 % high at tt_hot, ff and ff_hot, and the noise relation 46 % high at ss_cold.

The check is run with a planted fault as well. tests/faults/ss_as_ff.patch makes the tool take the ff tables at the three ss corners. It is a ``[[fault]]`` of signoff/tia.toml, and the check must fail on it.
