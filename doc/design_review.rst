Design review table
===================

The architecture of the TIA and the tool (diopter-sizer architecture) was read by three reviewers who were given only the requirements and the architecture, and a second review of the architecture followed. Their findings are kept here, each with the failing case they worked, what we changed and the test or run that now covers it. A finding whose part is not built yet has a row in signoff/pending, and it moves from that list into this table's last column when the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 22 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A row with mismatch samples is judged at the typical corner only.
     - With samples = 30 and no plain twin, zt, bw, noise, idd, peaking and zin would be judged at tt alone, and a design starved at ss_cold could pass.
     - high
     - Every binding row has a plain row at the nine corners and a ``_mismatch`` twin over 30 samples at tt.
     - ``signoff run signoff/tia.toml`` in ``make test``, which judges each plain row at the nine corners and each twin over 30 samples.
   * - 2
     - Device probes void every run of the op bench after extraction.
     - signoff renumbers the devices of the extracted netlist, so an ``@m`` probe names a device that does not exist, ngspice errors and all 39 runs of idd are void.
     - high
     - benches/tia_op.sp prints the supply current and labelled node voltages only. Device currents come from our own schematic runs.
     - The signoff run (idd at nine corners and 30 samples), and ``make bias``, which reads the branch currents from the schematic with its own decks.
   * - 3
     - The tables cannot describe M4, M2 or M6.
     - M4 carries no DC current, so every stored ratio vanishes at its VDS = 0. M2's VSB reaches 0.67 V at ss_cold, past a 0.6 V axis, and M6 sits below the tested VDS range.
     - high
     - gds/W is stored in its own right, VDS starts at 0 in 10 mV steps, the nmos VBS axis reaches -0.8 V and a lookup outside the grid is an error.
     - Not built yet (row ``diopter:tables:sweep``). The acceptance test with fixed triode and body-bias points comes with the tables.
   * - 4
     - The unreferenced bias current spreads further than the rows allow.
     - A first hand sizing spread M2's current 35 to 1. zt binds at the high-current corner and bw at the low one, and their product leaves room for about 1.5 to 1.
     - high
     - The spread of gm2 and gm3 is a budget line, measured on the hand-sized schematic before layout, and later an optimiser constraint.
     - ``make bias`` at the nine corners (doc/tia.rst gives the figures). The first cut spreads M2's current 1.81 to 1, which stands as ``diopter:bias:spread``. The optimiser's constraint is not built yet (``diopter:optimiser:search``).
   * - 5
     - The bandwidth budget contradicted the zt row.
     - At R_in = 50 ohm, Z_T is 3.4 x 50 = 170 ohm (44.6 dBohm), so R_in must be 59 ohm or more, which puts the input pole near 8 GHz and needs gm5 near 3.4 mS at n2.
     - high
     - Bandwidth is budgeted as three poles plus the peaking, with a capacitance budget at n2.
     - Not built yet: the prediction check compares the full small-signal solve with ngspice (``diopter:relations:predict``).
   * - 6
     - M4's overdrive collapses at ss_cold with its bulk at vdd.
     - V(out) is vdd minus M3's VSG, so M4's overdrive loses two PMOS thresholds and falls from 0.28 V at tt to about 50 mV at ss_cold, and a design flat at tt peaks by about 5 dB there.
     - high
     - M4 sits in its own n-well tied to out.
     - The netlist test (netlist-1 in tests/netlist.test) for M4's bulk, LVS in the signoff run for the layout, and the peaking row at nine corners.
   * - 7
     - The optimiser's variables are not independent.
     - ID1 = ID2 = ID3, V(n2) = VGS5 + VGS2, and R6 and R8 follow from node voltages, so a search over all 21 variables never lands on a consistent loop.
     - high
     - Search the independent set at tt and solve the DC loop again at the other corners with the widths fixed.
     - Not built yet (``diopter:optimiser:search``).
   * - 8
     - One expression string cannot serve both Tcl and Maxima.
     - In Tcl ``expr`` 1/2 is 0 and 2^3 is 1, and Maxima needs no ``$``.
     - medium
     - A small common syntax with a tested translator to both.
     - Not built yet (``diopter:relations:symbolic``).
   * - 9
     - Eq. 38 as printed gives about three times the noise of its capacitive term.
     - Over 0.1 to 5 GHz the band average of (omega C_in)^2 is 3.9e-5 S^2 against 2.9e-4 to 4.0e-4 S^2 for 1/R_in3^2, so M5 at 50 uA gives 103 pA/rtHz by eq. 38 and 33.5 pA/rtHz by the capacitive term.
     - medium
     - Settle the term in the rederivation before the optimiser uses it.
     - Not built yet (``diopter:relations:symbolic``). The noise row itself is measured by the signoff run and its bench is cross-checked by ``make check-benches``.
   * - 10
     - Small error figures fail when they come out negative.
     - signoff fails a figure that meets a lone max only by being negative, so a start-up error of -0.2 mV or a peaking taken above 1 MHz alone would fail at random.
     - medium
     - Error figures are printed as magnitudes and the peaking sweep starts exactly at 1 MHz.
     - ``make check-benches`` measures every bench figure a second way at tt, and benches-1 in tests/benches.test runs the ac bench on a flat stand-in cell and requires a peaking of exactly 0. The model bench is not built yet (``diopter:bench:model``).

Two checks of the architecture came out sound in that review. Both feedback loops have negative loop gain, and ngspice's integrated input noise is an rms value, so dividing it by the square root of 4.9 GHz gives the row's figure.

Second review
-------------

These cases were found by reading the architecture and the specification. We ran the shortest simulation that shows each one.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 14 26

   * - #
     - Case
     - What we ran and saw
     - Status
     - Rule and row
   * - 1
     - The hand-over model can pass both of its rows with wrong DC levels or an inverted output.
     - Nothing to run yet, since the model and its bench are not built. The case holds by reading: both rows compare magnitudes of small-signal figures only, so a model that holds out at 0 V, or whose output falls with photocurrent, prints errors near 0 %.
     - not built yet
     - The model must carry the DC voltages of in and out, and the model bench must compare both voltages and the signed 1 MHz transimpedance and print no figure when they disagree (``diopter:model:verilog-a`` and ``diopter:bench:model``).
   * - 2
     - A CTLE driven straight from the TIA output has no controlled bias.
     - ``tclsh study/ctle_bias.tcl`` drives an NMOS source-degenerated stage (20 um, gm/ID near 16 at tt, an rppd setting 101 uA at tt) from the first-cut TIA's schematic. Its current is 34.3 uA at ss_cold and 182 uA at ff_hot, 5.3 to 1, because the voltage left across the resistor moves from 57 mV to 305 mV.
     - holds, not built yet
     - The CTLE's input device must be biased apart from the TIA's output level (a PMOS input whose VSG tracks M3's, or a separately biased input), and its current is checked at ss_cold and ff_hot before the TIA's output level is fixed by a layout (``diopter:ctle:schematic``).
   * - 3
     - The device tables lack the capacitances that the small-signal solve needs.
     - ``tclsh study/n2_capacitance.tcl`` holds each device of n2 alone at the first cut's operating point at tt and reads its AC current at 1 GHz. It gives 25.7 fF looking into M5's drain and 4.1 fF into M6's drain at n2, against 38.9 fF into M2's gate and 1.2 fF into M7's. Drains carry 43 % of the n2 node, so a solve from Cgg/W alone would place the A1 pole about 1.7 times too high.
     - holds, not built yet
     - The tables must store Cgs, Cgd, Cdb and Csb per width at every grid point, the acceptance test must cover them, and the network solve must use them (``diopter:tables:sweep``).
