KLayout LVS
===========

``make klvs`` compares the TIA's layout (build/gds/tia.gds, drawn by ``make layout``) with its schematic (cells/tia.spice) using the kit's own KLayout LVS deck, run_lvs.py with sg13g2.lvs under ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs``. It is a second view beside signoff's LVS in Magic and netgen, which it neither replaces nor wraps. ``make test`` runs it after the layout and the netlist.

::

   $ make klvs
   klvs: tia matches: 9 devices, 8 nets and 4 of 4 ports paired, in 4.4 s

How it runs
-----------

``bin/diopter klvs GDS NETLIST FOLDER`` (lib/diopter/klvs.tcl) builds the run in build/klvs, which it clears first so that no earlier report can be read:

1. The deck reads MOS devices as M elements and the poly resistor as an R element, while our schematic calls the kit's models as subcircuits. The runner therefore writes a CDL copy (build/klvs/tia.cdl) in which ``XM1 in n3 vss vss sg13_lv_nmos w=4.54u l=0.13u ng=1`` becomes ``MXM1 in n3 vss vss sg13_lv_nmos w=4.54u l=0.13u ng=1`` and ``XR3 vdd s3 vss rppd ...`` becomes ``RXR3 vdd s3 vss rppd ...``. Nodes, parameters and instance names are kept. Any line other than comments, the one ``.subckt tia`` and its ``.ends``, and instances of sg13_lv_nmos, sg13_lv_pmos (four nodes) or rppd (three nodes) stops the run.
2. The GDS is flattened into build/klvs/layout/tia.gds with the klayout Python module (``$PYTHON_EXE``, else python3). In deep mode the deck purges devices with all terminals on one net before it flattens the device cells, so without this step the shorted dummies beside M1, M5 and M7 are left over as four extra sg13_lv_nmos devices on vss and the run fails.
3. run_lvs.py runs with ``--run_mode=deep --topcell=tia`` in strict port mode (no ``--ignore_top_ports_mismatch``), under a time-out of 600 s.
4. The runner reads the deck's verdict line in build/klvs/run/tia.log and the cross-reference of build/klvs/run/tia.lvsdb.

Only the layout is flattened. The schematic and the deck are used as they are, and nothing of the kit is copied into the repository.

What it compares
----------------

The deck extracts the MOS devices with their W and L and the rppd with its w and l, and compares them with the schematic's after its own simplification, which merges the fingers of a device into one. Finger counts (ng) are not compared, but the total width of every device is. The layout's labels for n2, n3, g3 and s3 become extra layout pins, which the deck accepts.

The run passes only when all of these hold:

* the log carries exactly one verdict, and it is "Netlists match"
* the lvsdb has the #%lvsdb-klayout header, reads to the end, and holds one cross-reference with the circuit pair tia/TIA
* every circuit, net, pin and device pair in it has the status match
* the circuit's log carries no error (the deck's strict port check writes a renamed port there, as "Port mismatch 'in' vs. 'INP'")
* every port of the schematic is paired with a layout pin, and at least one device is paired

Anything else fails with one line on stderr and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Error code
     - Cause
   * - ``MISSING``, ``EMPTY``
     - no GDS, schematic, lvsdb or log, or an empty one
   * - ``NETLIST``
     - a schematic line with no CDL form
   * - ``TOOL``
     - PDK or PDK_ROOT unset, no deck under the kit, or no Python, klayout or timeout on the PATH
   * - ``FLATTEN``
     - the GDS cannot be read or has another top cell than tia
   * - ``CRASH``, ``TIMEOUT``
     - the deck exits non-zero or runs past 600 s
   * - ``GARBLED``
     - an lvsdb or log that the runner cannot read, or no single verdict in the log
   * - ``MISMATCH``
     - a pair that does not match, an error in the circuit's log, an unpaired port, or a log that says the netlists don't match

A mismatch names the pairs by their schematic names where it can, for example ``device XM5: other parameters`` for M5 at half width.

Run time
--------

On the committed sizes the whole run took 4.4 to 5.5 s on two cores. The deck's own log gives about 1.3 s from loading the layout to the verdict, and the rest goes to the flattening and to starting Python and KLayout.

Tests
-----

tests/klvs.test draws the layout of the committed sizes in build/tests/klvs and runs the deck on it three times: on cells/tia.spice, which must match, and on two copies written at test time, one with M5 at half width and one with the port ``in`` renamed to ``inp``, which must fail for those reasons. Stub decks under the made-up kit nokit cover a crash, a time-out and a run that leaves no report. The reader is tested on reports in tests/cases: a matching lvsdb from a real run (its layout netlist left out) with the deck's verdict lines, that lvsdb cut off inside its cross-reference, an empty file, and edited copies with a device of other parameters, an unknown status, an error in the circuit's log, and three of the four ports paired. The log and the lvsdb are also set against each other in both orders. ``tclsh tests/all.tcl -file klvs.test`` takes 15 to 17 s on two cores.
