Prediction
==========

``diopter predict`` turns an operating point of the TIA into its figures at any corner, from the device tables (doc/tables.rst) and the relations (doc/derivation.rst) alone. The prediction check holds those figures against ngspice on the same schematic at the nine corners, and so tells how far the tool's own view of the circuit can be trusted before it sizes anything.

Point file
----------

A point file describes the design at one corner, the way the optimiser will search it. M1, M2, M3, M5 and M7 are given by gm/ID and ID, and the triode devices M4, M6 and M8 by a resistance (VDS/ID where a current flows, 1/gds at VDS = 0). Every device also has its L and finger count. design/tia/point.txt holds the optimiser's point at tt. ``diopter size`` writes it with the sizes (doc/optimise.rst), and ``make check-sizes`` fails when it no longer matches the optimiser's point. ``make point`` writes the schematic's own operating point in the same form to build/point/schematic.txt.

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

At the solved point each device gets its gm, gds, gmb and its 3 x 3 capacitance matrix from the tables, scaled by its width. gmb is taken along the VBS axis, and only M2 needs it. The tool then solves the small-signal network of in, n2, n3, out and g3 with the 200 fF photodiode and the 30 fF load of the benches, from 1 MHz to 200 GHz, for the transimpedance, the input impedance, the bandwidth and the peaking. The input noise is found on the same network. Each device's drain noise comes from PSP's own ``sid`` in one ngspice run of the single devices at their predicted bias, and is carried to out and divided by the transimpedance before it is averaged over 0.1 to 5 GHz. The relations (R_in3, Z_T, f-3dB, the noise and L1) are evaluated at the same point. Their gamma is PSP's drain noise over 4kT gm, weighted by gm over the gm/ID-sized devices.

::

    $ bin/diopter predict signoff/tia.limits.toml design/tia/point.txt ss_cold build/tables
    Prediction at ss_cold
    v_in         = 0.47676
    ...
    bw_ghz       = 4.532
    peaking_db   = 5.0996

The prediction check
--------------------

``make check-predict`` predicts at the nine corners, each corner in its own process so that the table loads share the cores, and runs ngspice on cells/tia.spice with the tool's own decks (an operating point, an AC sweep and a noise run). Every node voltage must lie within 30 mV and every other figure within 30 %. L1 is formed on the ngspice side by the same relation from ngspice's own operating point, because an AC measurement at out also sees the output node's capacitance, whose C/gm3² is larger than L1 itself. A miss must stand in signoff/pending as ``diopter:predict:CORNER:FIGURE`` with both numbers, and a listed row that no longer misses fails the check too.

Every figure of the network solve lies within its tolerance at every corner. From ``make check-predict`` (predicted / ngspice):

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
     - 47.30 / 47.33
     - 5.85 / 6.22
     - 1.74 / 1.78
     - 74.2 / 73.8
     - 19.95 / 19.62
     - 16.6 mV
   * - tt_cold
     - 45.86 / 45.93
     - 6.24 / 6.59
     - 2.73 / 2.74
     - 82.4 / 81.9
     - 21.69 / 21.37
     - 19.3 mV
   * - tt_hot
     - 48.96 / 48.96
     - 5.01 / 5.35
     - 0.74 / 0.80
     - 73.7 / 73.2
     - 18.50 / 17.99
     - 12.8 mV
   * - ss
     - 48.27 / 48.35
     - 4.87 / 5.15
     - 3.38 / 3.40
     - 113.3 / 112.1
     - 22.00 / 21.36
     - 18.0 mV
   * - ss_cold
     - 46.92 / 47.03
     - 4.53 / 4.77
     - 5.10 / 5.00
     - 147.9 / 146.7
     - 23.59 / 23.09
     - 20.1 mV
   * - ss_hot
     - 49.86 / 49.90
     - 4.57 / 4.86
     - 1.52 / 1.57
     - 98.2 / 97.5
     - 20.18 / 19.35
     - 14.8 mV
   * - ff
     - 46.37 / 46.38
     - 6.59 / 7.02
     - 0.99 / 1.05
     - 55.4 / 55.0
     - 18.69 / 18.52
     - 11.0 mV
   * - ff_cold
     - 44.87 / 44.91
     - 7.39 / 7.82
     - 1.65 / 1.69
     - 56.8 / 56.6
     - 20.14 / 19.98
     - 13.9 mV
   * - ff_hot
     - 48.19 / 48.16
     - 5.44 / 5.83
     - 0.35 / 0.41
     - 58.6 / 58.1
     - 17.40 / 17.11
     - 8.3 mV

The worst node is V(n3) at every corner, already 16.6 mV off at tt, where the point fixes it as M1's VGS. M1's 1.4 um fingers are the likely cause, because the tables describe 5 um fingers and study/finger_width.tcl gives 4.7 % more gm/ID for M1's own. The widths that the tool derives show the same effect: M7 comes out at 0.53 um against the schematic's 0.64 um, and M1 at 2.70 um against 2.80 um. The bandwidth comes out 5 to 7 % low at every corner. That fits the capacitances of M2 and M5, whose overlaps and junctions per width the tables overstate by about 10 % for their six and nine fingers (``diopter:tables:geometry``).

Four relation figures miss, and they stand in signoff/pending. The single-pole f-3dB of eq. 31 reads 39 to 58 % high at tt_hot, ff and ff_hot, where the n2 and output poles share the bandwidth. The noise relation reads 46 % high at ss_cold, where M4's resistance is largest and the relation takes g3 as resistive. L1 agrees within 8 % at every corner, and it is negative at ff_hot, where rds4 falls under 1/gm3 and M3 with M4 no longer behaves as an inductor.

The check is run with a planted fault as well. tests/faults/ss_as_ff.patch makes the tool take the ff tables at the three ss corners. It is a ``[[fault]]`` of signoff/tia.toml, and the check must fail on it.
