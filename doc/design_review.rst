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
     - ``make check-tables``, whose fixed points f1 and f2 (VDS = 0, f2 at M4's bias at ss_cold), f3 (VBS = -0.8 V) and f4 (M6's triode region) pass within 0.6 %, and tables-8 to tables-11 in tests/tables.test for a lookup just past each edge of the grid.
   * - 4
     - The unreferenced bias current spreads further than the rows allow.
     - A first hand sizing spread M2's current 35 to 1. zt binds at the high-current corner and bw at the low one, and their product leaves room for about 1.5 to 1.
     - high
     - The spread of gm2 and gm3 is a budget line, measured on the hand-sized schematic before layout, and later an optimiser constraint.
     - ``make bias`` at the nine corners (doc/tia.rst gives the figures), and the optimiser's spread constraint with its tests optimise-14 and optimise-15 in tests/optimise.test (a spread just past 1.5 to 1 in both orders of the corners). On the optimiser's sizes gm3 spreads 1.51 to 1 on the schematic, which stands as ``diopter:bias:spread``.
   * - 5
     - The bandwidth budget contradicted the zt row.
     - At R_in = 50 ohm, Z_T is 3.4 x 50 = 170 ohm (44.6 dBohm), so R_in must be 59 ohm or more, which puts the input pole near 8 GHz and needs gm5 near 3.4 mS at n2.
     - high
     - Bandwidth is budgeted as three poles plus the peaking, with a capacitance budget at n2.
     - ``make check-predict``, whose full small-signal solve gives the bandwidth within 0.7 % of ngspice at the nine corners on the optimiser's sizes, and within 5 to 7 % on the first cut (doc/predict.rst).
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
     - ``make check-predict`` on the optimiser's point, whose DC loop lands within 19.4 mV of ngspice's operating point at every node and corner, and ``make check-sizes``, which rebuilds the point file and the sizes from the optimiser's point.
   * - 8
     - One expression string cannot serve both Tcl and Maxima.
     - In Tcl ``expr`` 1/2 is 0 and 2^3 is 1, and Maxima needs no ``$``.
     - medium
     - A small common syntax with a tested translator to both.
     - The translator's cases in tests/relations.test (1/2, powers of doubles, right-associative powers, pi and integer operands) and the two-way evaluation of ``make check-symbolic``, which evaluates every relation at one point in Tcl and in Maxima.
   * - 9
     - Eq. 38 as printed gives about three times the noise of its capacitive term.
     - Over 0.1 to 5 GHz the band average of (omega C_in)^2 is 3.9e-5 S^2 against 2.9e-4 to 4.0e-4 S^2 for 1/R_in3^2, so M5 at 50 uA gives 103 pA/rtHz by eq. 38 and 33.5 pA/rtHz by the capacitive term.
     - medium
     - Settle the term in the rederivation before the optimiser uses it.
     - ``make check-symbolic``, which rederives the input noise from the nodal equations with every device's noise referred to the input (doc/derivation.rst), and ``make check-predict``, which holds it against ngspice at the nine corners, 90 degrees C among them. It agrees within 13 % at eight corners and reads 46 % high at ss_cold (a listed miss). The noise row itself is measured by the signoff run.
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
     - The tables store the whole capacitance matrix of gate, drain and source per width, with the overlaps and junctions, and ``make check-tables`` compares every entry. The third review below replaced the four lumped capacitances first planned. The network solve that must use them comes with the prediction check (``diopter:relations:predict``).

Third review: the device table format
-------------------------------------

Before the tables were built, one reviewer was given the requirements of the tables and the planned format (a 10 um reference device in two 5 um fingers, the six required columns with Cgs, Cgd, Cdb, Csb and VDSsat added, 14 lengths, 25 mV steps in VGS and above 0.1 V in VDS, nmos VBS in 0.2 V steps, and gm/ID left undefined at VDS = 0). The reviewer worked each case with short ngspice runs and reported seven faults. The table gives them with the change made and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 20 32 8 20 16

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 1
     - Scaling by width from 5 um fingers misses the narrow devices.
     - M7's 0.64 um finger gives 34 % less ID/W and 9 % more gm/ID than the reference at VGS = VDS = 0.6 V, and M1's 1.4 um fingers 12.5 % less ID/W.
     - high
     - Each device is carried to its own W, L and finger count by a correction from one ngspice run per corner beside the reference device (Prediction, section Geometry).
     - tests/geometry.test (a single 2.27 um finger and nine 5 um fingers against ngspice), the sized devices' score of ``make check-tables``, and ``make check-predict``.
   * - 2
     - The capacitances per width depend on the finger count.
     - The kit computes the source and drain areas from the number of fingers, so the source junction per width of M2 (six fingers) is 30 % under the reference's, and its overlaps 12.5 % under.
     - high
     - The same correction shifts every entry of the capacitance matrix, overlaps and junctions included, by the difference per width between the device and the reference at the same bias.
     - tests/geometry.test (geometry-16 holds the source junction of nine fingers), the sized devices' score of ``make check-tables``, and ``make check-predict``.
   * - 3
     - Lumped Cgs, Cgd, Cdb and Csb misstate the node capacitances.
     - PSP's matrix is not symmetric (cgs 3.43 fF against csg 2.07 fF at L = 0.13 um). At L = 0.5 um the source node takes 30.2 fF of AC current while Cgs + Csb sums to 43.8 fF.
     - high
     - The tables store the 3 x 3 matrix of gate, drain and source with the bulk as reference, in PSP's signs, with the overlaps and junctions added to its entries.
     - The second simulation of ``make check-tables`` compares every entry with AC currents at one nmos and one pmos point, within 10 %, and tables-37 checks the formulas by hand.
   * - 4
     - gds/W interpolated linearly misses in weak inversion.
     - Along VGS at L = 0.13 um and 0.31 V the error reaches 7.1 % at tt and 12.4 % at ss_cold, and 24 % along VBS.
     - high
     - gds/W is interpolated in its logarithm, like ID/W, gm/gds and fT.
     - ``make check-tables`` (gds/W worst 1.92 % over the 20 points) and tables-5.
   * - 5
     - The length grid is too coarse near 0.2 um, and the VBS step for fT.
     - Midway between 0.18 and 0.22 um in ln L, fT misses by 3.8 % at tt and 4.7 % at ss_cold, and the 0.2 V VBS step gives up to 3.6 %.
     - medium
     - Lengths 0.20, 0.24 and 0.30 um were added and the VBS step halved to 0.1 V. The acceptance runs later added 1.15, 1.45 and 1.80 um, where the transcapacitances missed.
     - ``make check-tables`` (fT worst 2.79 %).
   * - 6
     - VDS = 0 breaks the logarithmic columns, and undefined gm/ID blocks every lookup below 10 mV.
     - PSP gives gm = -2.8e-11 S at VDS = 0, so ln(gm/gds) and ln(fT) fail, and a lookup of M1 or M6 below 10 mV would be refused.
     - medium
     - At VDS = 0 ID/W, gm/gds and fT are stored as exactly 0, gm/ID as its limit taken at VDS = 1 mV, and a logarithmic column falls back to linear where a grid value is not positive.
     - tables-5 and tables-39, and the fixed points f1 and f2.
   * - 7
     - A pmos whose source is not at its bulk would fall outside the pmos tables.
     - None in the TIA. M3, M6 and M8 have source and bulk at vdd, and M4 has both at out.
     - low
     - None. A lookup off the single VBS plane is an error.
     - tables-11 for an nmos axis, and the netlist test for M4's bulk.

The reviewer found these sound: Cgg as cgg + cgsol + cgdol matches the AC gate current exactly, fT as gm / (2 pi Cgg) matches PSP's own unity-gain frequency, the 25 mV VGS and the 10 and 25 mV VDS steps keep ln(ID/W), gm/ID and Cgg within 1.7 %, and at VBS = -0.8 V and VGS = 0.3 V no current or conductance of the sweep reaches zero.


Fourth review: a source resistor for M3
---------------------------------------

The optimiser's sizes still missed bw, peaking and zin after extraction, because Z_T follows gm3 and spreads 1.6 to 1 over the corners. Before the change was built, one reviewer was given the specification and a description of the changed circuit: R3, an rppd resistor from vdd to a new net s3 at M3's source, with M3 moved into an n-well of its own tied to s3, so that the output conductance gm3 / (1 + gm3 R3) leans on R3 rather than on gm3. The description gave the figures of the optimiser's sizes with an unsized probe of R3 at 100 and 250 ohm. The reviewer worked each case with ngspice decks of their own on those sizes (schematic, with the wiring lumped two ways) and by hand. Their figures are for the sizes before the change was re-sized by the optimiser.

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
     - No value of R3 leaves M2 its 50 mV of headroom on the old sizes, and the specification has no headroom row.
     - At ss_cold M2 has 28.1 mV without R3, 13.0 mV at 100 ohm and -8.7 mV at 250 ohm (about 0.15 mV per ohm, since the branch carries 152 uA there).
     - high
     - The optimiser re-sizes every device with R3 as a variable and holds VDS - VDSsat of at least 50 mV for every saturated device at every corner, as before.
     - The headroom constraints of the optimiser (optimise-12 and optimise-13), ``make bias`` on the re-sized schematic, and the pending row ``diopter:bias:headroom`` for what it still misses.
   * - 2
     - The Z_T spread needs R3 above about 200 ohm while the old sizes' headroom needs it below 185 ohm, and the kit's resistor corners widen the spread, which the specification's corners never run.
     - The spread is 1.46 at 100 ohm and 1.37 at 250 ohm at res_typ, and 1.50, 1.46 and 1.46 at 300 ohm crossed with res_bcs and res_wcs. bw at ss_hot with res_wcs is 4.15 GHz at 100 ohm and 3.62 GHz at 250 ohm.
     - not recorded
     - R3 is settled by the optimiser together with the headroom. Every MOS corner is also run with res_bcs and res_wcs, and both resistor corners join the crossing study's list.
     - The crossed runs of ``tclsh study/bias_reference.tcl`` (doc/tia.rst, The source resistor), and the pending row ``diopter:study:crossing``.
   * - 3
     - R3 raises zin, because the regulated cascode's input impedance rises with the load at out.
     - At ss_cold zin is 125 ohm without R3, 129 ohm at 100 ohm and 138 ohm at 250 ohm, against 120 ohm.
     - high
     - zin is a constraint of the optimiser at every corner, so the re-sizing must raise gm2 (1 + A1).
     - The zin row of the signoff run after extraction, and ``tia:spec:zin`` while it misses.
   * - 4
     - The product rises by less than Z_T does, so the re-sizing must pull Z_T down with a wider M3, which loads out.
     - At 250 ohm Z_T x BW rises 26 % while Z_T rises about 75 %, and bw_tt falls from 5.61 to 4.49 GHz on the old sizes.
     - high
     - The bandwidth of every corner is a constraint of the optimiser, with the wiring of the last extraction.
     - The bw, bw_mismatch and bw_tt rows of the signoff run after extraction.
   * - 5
     - M3's own n-well needs 1.8 um to the wells on other nets (NW.b1) and puts its capacitance on s3. A well merged with a vdd well would short R3.
     - By hand the well is near 20 fF. With 25 fF and 50 fF on s3 at 250 ohm, bw at ff_cold falls from 5.34 to 5.18 and 5.01 GHz.
     - medium
     - layout/tia.tcl draws M3 in its own well with its own n-tap on s3, 1.8 um from every other well, and labels s3. The kit's extraction turned out to give no n-well a junction to the substrate, so the tool's network carries the junction of each well off the supply (M3's on s3 and M4's on out), from the kit's deep n-well diode on the layout's own well outline, and the optimiser sizes with it.
     - DRC and LVS of the signoff run, layout-4a (the tool's well outline against the drawn one), topology-29 to topology-32 (the junction by hand, against the kit's diode in ngspice, and in the network), ``tclsh study/well_junctions.tcl`` on the extracted netlist, and the pending row ``diopter:pex:well-junctions``.
   * - 6
     - A short R3 is mostly heads, whose temperature coefficient is about -950 ppm/K against +170 ppm/K for the body, and the kit's resistor corners move only the sheet.
     - At 2 um width, 100 ohm needs the least drawn length of 0.5 um, the heads are 35 % of it, and the net coefficient is about -220 ppm/K.
     - medium
     - R3's range in the optimiser starts at 100 ohm, the least length at 2 um, and the tool models the body and the heads with their own coefficients, read off ngspice.
     - topology-7 and topology-19 (just under the least length and the least resistance), topology-14 (the model against ngspice at 1.3 um and 0 C, within 0.2 %).
   * - 7
     - The netlist generator and LVS must carry the new device, whose third terminal is the substrate, and M3's bulk moves to s3.
     - None yet on the old netlist.
     - medium
     - The netlist writes ``XR3 vdd s3 vss rppd`` and M3 with source and bulk on s3.
     - topology-10, and LVS of the signoff run.
   * - 8
     - R3's mismatch is sampled only where the flow takes the kit's resistor mismatch models.
     - By hand, sigma is about 1 % of the body at 250 ohm, which moves Z_T by about 0.03 dB.
     - low
     - None. Whether signoff's 30 samples draw the resistor's mismatch is signoff's own matter, and we claim nothing on it.
     - Not covered. The hand estimate is far under every margin.
   * - 9
     - The current limit of rppd was not at hand.
     - The largest branch current is 337 uA at ff_hot, 0.17 mA per um of width.
     - low
     - The kit's PCell technology parameters give 1.2 mA per um of width for rppd (rppdG2_ipspec), 2.4 mA at 2 um, so the branch uses about a seventh of it.
     - By reading only.
   * - 10
     - The latched state that diopter-sizer architecture names (V(in) near 0, n2 at vdd, M1 fully on) is not a DC solution of the old sizes, and R3 adds no state of its own.
     - With V(in) forced from 0 to 1.2 V the net current into in changes sign once, at 0.43 to 0.47 V, with and without R3, and at V(in) = 0 it is +4.1 mA at ss_cold without R3 and +1.24 mA with 250 ohm.
     - low
     - None for this change. The start-up latch is the next issue's.
     - The startup row of the signoff run, and ``diopter:bench:startup-latch``.
   * - 11
     - At 100 ohm the peaking margin is nearly gone at the low resistor corner.
     - At ss_cold with res_bcs the peaking is 1.99 dB against 2 dB.
     - low
     - The resistor corners are run on the re-sized design.
     - The crossed runs of the study.

The reviewer found these sound. M3 is a diode at DC, so its headroom is about its threshold (431 mV at ss_cold with and without R3). With one loop broken and the other closed, neither the A1, A2, M1 loop nor A1's drive of M2's gate reaches 0 dB of loop gain (the highest is -1.4 dB at 2.6 GHz at ff_cold without R3, and -1.9 dB at 250 ohm). The real part of the output impedance stays positive to 200 GHz with 0 or 50 fF on s3. R3 lowers the peaking (1.62 dB at ss_cold with res_bcs at 250 ohm), the overshoot of a 50 uA step at ss_cold (18 % to 12 %) and the noise (15.5 to 17.6 pA/rtHz at 250 ohm), and after a 10 ns supply ramp every corner settles within 1 ns, with at most 5.8 mV of error at 10 ns.

Fifth review: a MIM damping capacitor on s3
-------------------------------------------

The sizes with R3 lean on the junction of M3's n-well on s3, which the kit's extraction leaves out, so their peaking differs by up to 2 dB between signoff's view and the view with the junctions (doc/tia.rst, Attempt 3 on bandwidth and peaking). The change proposed is a cap_cmim of 100 to 200 fF from s3 to vss, with the whole TIA re-sized by the optimiser in both views. Before it is built, one reviewer was given the specification, the committed circuit and that change with the figures of ideal capacitors on the committed sizes. The reviewer ran ngspice decks of their own on signoff's extracted netlist of the committed sizes, without and with a stand-in diode on each well, with the kit's cap_cmim model at cap_typ, cap_bcs and cap_wcs (144 ac runs and supply ramps at ss_cold, ff_hot, ss_hot and ff_cold). The layout and the MIM's DRC, extraction and LVS were worked out from the kit's files only.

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
     - The tool cannot simulate, netlist, size or draw a cap_cmim yet.
     - ``::diopter::spice::header`` loads no cornerCAP, and a deck with a cap_cmim instance stops with "unknown subckt". The sizes file, the netlister, layout/tia.tcl and the optimiser's network have no capacitor.
     - high
     - A capacitor corner in the header, a capacitor row in the sizes, the netlister and the layout, and a capacitor element in the optimiser's network, all before a re-size is judged.
     - Not built, because the capacitor was not adopted. The trial sign-off of attempt 3's sizes holds the peaking in both views without it (1.85 dB without the junctions and 1.38 dB with them, at ss_cold), and bw, which a capacitor only lowers, is the row that misses (doc/tia.rst, The adopted sizes).
   * - 2
     - 100 fF does not close the peaking in signoff's view at the committed sizes.
     - At ss_cold the peaking is 2.06 dB at cap_typ and 2.10 dB at cap_bcs without the junctions, 1.60 dB with them, and bw at ss_hot is 4.48 / 4.18 GHz. The hump left at the ss corners lies at 0.9 to 1.3 GHz, and it falls only about 0.5 dB per 100 fF.
     - high
     - The re-size judges the peaking over the whole sweep from 1 MHz, as the tool's network already does, and takes 100 fF as below the working range unless the new sizes show otherwise.
     - Not built, with finding 1. The peaking of the adopted sizes at ss_cold is judged over the whole sweep by signoff's ac bench and by ``make wells``.
   * - 3
     - The capacitor's process corner moves the figures, and ff_hot becomes a bandwidth corner.
     - At 200 fF with the junctions, bw at ff_hot falls from 5.79 to 4.27 GHz at cap_typ and to 3.88 GHz at cap_wcs, below ss_hot's 3.91 GHz. cap_bcs adds up to 0.18 dB of peaking without the junctions.
     - medium
     - The optimiser and the sign-off's corners cover cap_bcs for the peaking and cap_wcs for the bandwidth, at ff_hot as well as at the ss corners.
     - Not built, with finding 1. The specification's corners set no cap, and the adopted sizes have no capacitor for them to move.
   * - 4
     - The MIM's bottom plate (Metal5, MINUS) couples to the substrate and to the routing below.
     - About 1.6 fF at 100 fF and 2.5 fF at 200 fF to the substrate, and up to about 2 fF more over the Metal1 and Metal2 routing.
     - low
     - MINUS goes on vss, so that the coupling lands there and not between s3 and out or g3. The schematic's w and l match the drawn plate, because LVS compares them within 1 %.
     - Not built, with finding 1.

The reviewer found these sound. No corner peaks more with the capacitor than without it, in either view and at any cap corner. Z_T, Z_in and the operating point do not change. The 10 ns and 0.1 ns ramps end on the normal operating point with and without the capacitor. The slowest settling, 10.04 ns to within 10 mV at ss_cold with the junctions and 200 fF, is far inside the bench's 200 ns. A square plate is 8.11 um for 100 fF and 11.5 um for 200 fF (1.5 fF/um2 and 40 aF/um). It fits over M3, whose layout uses only Metal1 and Metal2, and its mismatch (1 % over the root of its area in um2) is about 0.1 %.

Review of the CTLE plan
-----------------------

Before the CTLE was built, one reviewer read the CTLE section of diopter-sizer architecture with its locked specification and pending list, beside the TIA's sign-off figures at b4b9a8e, and worked two numbers with operating points of the TIA's schematic (diopter-sizer design review, section Review of the CTLE plan). The first cut answers its five findings as follows.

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
     - Three of the four input candidates fail at ss_cold.
     - The TIA's output sits at 0.651 V there. A PMOS at M3's density needs over 80 fF of gate, a PMOS follower that shifts up sits above vdd, and an NMOS pair at that common mode needs over 100 um.
     - high
     - The input study ranks a candidate only after cin with the Miller factor of its 5 GHz gain and 50 mV of headroom at every corner.
     - ``make study-ctle-input`` at a3e9c4b (Source-degenerated CTLE, section Input study), whose ranking rule has its own tests in tests/ctle_input.test. Only the coupled input is ranked. A, B and D fail first on cin at tt (197.2, 66.2 and 137.9 fF), and B and D also lose headroom at ss_cold. The cin row of ``signoff run signoff/ctle.toml`` judges the chosen candidate.
   * - 2
     - A coupled input cannot pass a start-up row judged 200 ns after the ramp.
     - A 0.1 MHz corner leaves the gate far from its bias at 200 ns, and a corner that settles in time costs gain at 1 MHz.
     - high
     - benches/ctle_startup.sp judges the output 30 us after the ramp, about fifteen of the network's 2.05 us at ss_cold, and doc/benches.rst states the time.
     - ctle-startup-1 and ctle-startup-2 in tests/ctle.test (0.033 mV at 30 us and 337 mV at 200 ns at ss_cold, on the schematics), ctle-startup-3 for the judging time, and the startup row of the signoff run.
   * - 3
     - The eye reads negative for an inverting chain.
     - A common-source CTLE puts the ones low, and the least one minus the greatest zero is minus the swing.
     - high
     - benches/eye_post.tcl takes ``--inverted``, and refuses a waveform read with the wrong sense.
     - eye-polarity-1 to eye-polarity-4, eye-sense-1 to eye-sense-5 and eye-post-5 to eye-post-11 in tests/eye.test, and the eye10 row of the signoff run (3.15 mV at least).
   * - 4
     - A locked row ``ctle:spec`` would keep the schematic items from gating.
     - The key covers every item of the check, and the layout items always fail.
     - high
     - The lock holds one row per layout item and one per schematic item, and the project drops each schematic row once met.
     - signoff/pending after the signoff run on the tree of 9597d1e: every schematic row but ``ctle:spec:bw/schematic`` was dropped, so those items now gate.
   * - 5
     - A fault that removes the degeneration capacitor can escape.
     - On the schematic the TIA alone is above 5 GHz, so a flat CTLE leaves the chain above it.
     - high
     - The planted fault ctle_big_zero gives CS four times its area and must fail ``spec:peaking/schematic``.
     - The faults check of the signoff run (caught, 3.09 dB at ss_cold), and faults.test, which checks that the patch applies and still gives a netlist.

Review of the chosen CTLE input
-------------------------------

Before the first cut's sizes were fixed, one fresh reviewer was given the chain's requirements and the chosen candidate (the coupled NMOS input, its bias replica and its first sizes with CC at 1 pF and RG2 at 500 um) and ran 35 short ngspice runs of its own on the TIA's schematic. Its findings, with what the first cut did about each:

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
     - cin fails once CC's bottom plate counts.
     - With the kit's RF MIM model (cap_rfcmim) in place of CC, cin is 33.2 to 36.7 fF, at ss_hot and ff_cold. Moving the plates does not help, because at 5 GHz CC is a short.
     - high
     - Not fixed in the first cut, whose rows are judged on the schematic model. Doubling CC for finding 2 makes it worse (38.6 to 42.2 fF on the TIA's extraction with the RF model). The layout release must size CC, M1 and the gate's bias element together.
     - Not covered. ``diopter:ctle:cc-bottom-plate`` in signoff/pending holds the figures.
   * - 2
     - RG2's parasitic capacitance lowers the 1 MHz reference by about 0.2 dB.
     - The kit's rhigh model lumps 23.8 fF at each end of RG2, which RG1 hides only above about 150 MHz. The CTLE's gain at ss_cold rises from 5.03 dB at 1 MHz to 5.22 dB at 1 GHz, and the chain's peaking is 1.83 dB there.
     - medium
     - CC doubled to 2 pF and RG2 halved to 250 um, with the same corner. The chain's peaking at ss_cold on the TIA's extraction fell from 1.96 to 1.81 dB.
     - The peaking row of ``signoff run signoff/ctle.toml``, whose schematic item now gates.
   * - 3
     - The CTLE has no boost, and the stretch row bw_tt fails.
     - The gain at 5 GHz is 0.3 to 0.4 dB under the 1 MHz gain at every corner, and bw at tt is 6.62 GHz on the schematics.
     - low
     - None in the first cut. A lower zero adds peaking at ss_cold, which binds.
     - ``diopter:stretch:ctle_bw_tt``, and the boost printed by the ac bench.
   * - 4
     - The start-up row cannot see the TIA's second DC state.
     - CC blocks the TIA's DC level, so the CTLE's output returns to its operating point whatever state the TIA takes.
     - low
     - The start-up bench also prints err_tia_mv, the TIA's own output against the reference chain's.
     - The TIA's own startup row in ``signoff run signoff/tia.toml``, which judges the second state.
   * - 5
     - zt has little margin at the kit's best-case resistor and capacitor corners.
     - ff_hot with res_bcs and cap_bcs gives 50.49 dBohm.
     - low
     - None. The specification's corners set neither.
     - Not covered by a run of the project.

The reviewer found these sound on the first sizes. M1 keeps at least 0.22 V of VDS - VDSsat at ff_hot, and 0.11 V at the instant a 200 uA PRBS starts from dark, and M2 at least 0.40 V. idd is 1.03 to 1.29 mA. The ratio of M1's current to M2's is 6.71 to 6.81 at the corners and 6.69 with a sigma of 2.9 % over mismatch at tt. The stage has no loop, and the real part of its input admittance stays positive from 1 kHz to 100 GHz. There is one DC state, a 1 ns ramp settles by 7.7 us, and the longest PRBS7 run droops by under 0.1 %. The noise of RG1, RG2 and the bias node adds under 0.01 pA/rtHz.

Review of the device correction and the refined grid
----------------------------------------------------

The correction of each device to its own fingers, the refined grid with its capacitances in L, the binary cache, the first grid for the committed sizes and the sized score of the table check went to their design review after they were built, where the house rule asks for it before. One fresh reviewer was given the requirements of the table repair and the change as built, and ran short ngspice runs and predictions of its own at ss_cold and ff_hot on the committed sizes. Its findings, with what was done about each:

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
     - A device with its VDS reversed is looked up at the wrong bias, and its shifts are turned round twice.
     - An nmos of 25.10/0.15 um in five fingers at tt with its drain at 0.3 V, gate 0.9 V and source 0.5 V carries 416.3 uA in ngspice. The tool looked it up at VGS 0.4 V and VBS -0.5 V and gave 7.69 uA. The mirror at VGD 0.6 V and VBD -0.3 V gives 416.25 uA. No committed device is reversed at its solution.
     - high
     - A reversed device is looked up at VGD, VSD and VBD, its small-signal values are stamped with drain and source turned round, and the reference device beside it in the device run is turned round as well. PSP reports a reversed device's channel and overlaps mirrored but its junctions on their own terminals, so the own device's junctions are turned round before the correction is formed.
     - predict-36 and predict-37 (the mirror by hand and from the trimmed table), and geometry-17 (a reversed single finger against ngspice within 0.1 %, which misses by 7 to 21 % in Cdd and Css with either turn left out).
   * - 2
     - Corrections held through a search miss a step in the finger count.
     - M2 at 22.40 um in four fingers against 22.60 um in five, held from the committed five: headroom_m2 at ss_cold 44.8 against 44.5 mV held, 41.9 against 47.2 mV with their own corrections, so the held view ranks them the wrong way round where the headroom binds.
     - medium
     - The search takes a device's correction again, in one device run per corner at the start's bias, the first time the device takes another finger count, and keeps it for that count. Four fingers then read 42.0 against 41.9 mV of their own, and five fingers 44.5 against 47.2 mV, because that correction was taken at the committed optimum's bias, so the two are ranked the right way round (Optimiser, section Geometry during the search).
     - optimise-46 and optimise-47, and ``make study-geometry`` (study/geometry_sizing.tcl), which prints the case.
   * - 3
     - The sized score's corrected view cannot show a wrong correction, because the correction is taken at the bias where it is scored.
     - Read from the score's code. The corrected error is the table's error against the reference device alone.
     - medium
     - Each sized point also runs at a near bias, up to 50 mV away in VGS and VDS, and a third view scores the correction carried from there: up to 7 to 14 % in ID/W and gds/W at its worst, with medians near 0.1 %.
     - The sized score of ``make check-tables``, and sized-5 for the deck. Draws at the least finger and at other finger counts than the committed ones were not added.
   * - 4
     - A point file without a grid line was sized on the full grid, where an optimum without one is sized on the first grid.
     - design/tia/point.txt without its grid line gave M5 43.70 um where it is 43.57 um, and 41.8 mV of headroom_m2 at ss_cold where it is 40.9 mV.
     - low
     - A file of either kind that names no grid was written on the first tables, and ``diopter point`` and the optimiser now name the full grid.
     - predict-34, predict-35, optimise-44 and optimise-45.

The reviewer found the corrected headroom right against ngspice's own operating point of cells/tia.spice: M2 at ss_cold 40.1 mV corrected against 40.2 mV in ngspice (50.3 mV from the tables alone), and M1 at ff_hot 38.1 against 37.6 mV. Both were already under the budget in ngspice (``diopter:bias:headroom``). M4 at VDS = 0 takes the gds ratio for its current and gm, and a finger at the least width gives large but finite ratios. A same-size edit to a table is refused by its cache as stale. The reviewer did not run the settle loop at the other seven corners or a case where it fails to settle, and noted that ``geometry::check`` sets no upper bound on a finger's width, which the optimiser's finger rule does not reach.
