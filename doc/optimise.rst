Optimiser
=========

``diopter optimise`` sizes the TIA by searching the few quantities that the DC loop leaves free, at tt, and judging every candidate at the nine corners with its widths held. It minimises the supply current at tt subject to every binding row of the specification at every corner, at least 50 mV of VDS - VDSsat on each saturated device, and a spread of at most 1.5 to 1 in gm2 and in the output's DC conductance (gm3 in the base topology). ``diopter size`` then turns the best point into design/tia/point.txt and design/tia/sizes.txt, from which the netlist and the layout are generated.

The search
----------

The loop ties most device quantities together. M1, M2 and M3 carry one current, V(in) is VGS5, V(n2) is V(in) plus VGS2, M7's gate sits at V(n2), and R6 and R8 follow from the nodes. So the search moves only these 16 variables:

.. list-table::
   :header-rows: 1

   * - Variable
     - Range
     - Scale
   * - ``i_branch_ua`` (M1, M2, M3)
     - 20 to 1500 uA
     - log
   * - ``i_a1_ua`` (M5), ``i_a2_ua`` (M7)
     - 20 to 1500 uA, 10 to 1500 uA
     - log
   * - ``gm_id_m1``, ``gm_id_m2``, ``gm_id_m3``, ``gm_id_m5``
     - 2 to 22 /V
     - linear
   * - ``l_m1`` to ``l_m8``
     - 0.13 to 2.0 um
     - log
   * - ``r_m4_ohm``
     - 50 to 20000 ohm
     - log

A candidate is judged in five steps:

1. The widths come from the tables at tt, as in ``diopter predict`` (doc/predict.rst), with V(in), V(n2), V(n3) and V(out) iterated until they settle.
2. At each of the nine corners the DC loop is solved again by Newton's method with the widths held. A corner whose loop does not settle counts as 10 units of violation.
3. The small-signal network of in, n2, n3, out and g3 gives Z_T, Z_in, the bandwidth and the peaking. Each net pair also carries its wiring capacitance from design/tia/wiring_fit.txt at the candidate's finger counts, so the figures are those of the laid-out cell rather than the schematic. The network is solved twice, with the n-wells' junctions and without them, and the lower bandwidth and the higher peaking of the two are judged, because signoff's extraction leaves the junctions out and the silicon has them.
4. The input noise comes from the same network. During the search each device's drain noise is PSP's own ``sid`` over 4kT gm (4kT gds for the triode devices), a factor taken once per corner at the start point, because an ngspice run per candidate would cost more than the rest of the evaluation. Each device's correction to its own fingers (Prediction, section Geometry) is taken in the same runs and held through the search in the same way.
5. The headroom of each saturated device (M1, M2, M3, M5 and M7, and M9 in the cascode) is VDS minus the table's VDSsat, and gm2 and the output conductance give their spread over the corners.

The search holds margins inside three rows, so that extraction error and mismatch fit between the prediction and the specification: a bandwidth of at least 5.3 GHz, a peaking of at most 1.3 dB and a supply current of at most 2.4 mA. The limits file itself is left as it is. The peaking's margin started at 1.7 dB and came down to 1.3 dB, because the tool's peaking lay up to 0.43 dB under signoff's after extraction (doc/tia.rst, Attempt 3 on bandwidth and peaking). Each violation is weighted so that a unit is worth about 1 dB: the figures in dB per dB, every other figure per 12 % of its limit, the headroom per 50 mV and the spreads per 12 % of 1.5. The objective is the supply current at tt in mA plus 100 times the weighted violation, so the current only counts once every constraint is met. The rows of the specification are read from the limits file. The startup row has no predicted figure and is named in the report as not judged, and the mismatch twins are not judged either, because the tables hold no mismatch.

The search runs tcllib's Nelder-Mead (``math::optimize::nelderMead``) in the unit cube of the variables, with an initial simplex of 0.1 on every side. When it settles it starts again from its best point with half the simplex, until its count of evaluations is spent. Each start runs in its own process through the tool's pool, so the starts share the cores. The starts are the rows of design/tia/starts.txt and as many more as asked for, drawn with a fixed seed within 0.15 of the first row on every side of the cube. After the first round the better half of the results start again for each further round.

The best point then has its lengths put on the 10 nm grid, is sized, and is predicted again at every corner with ``diopter predict``, which takes the drain noise from PSP at that very point. design/tia/optimum.txt is written as feasible only when that prediction meets every constraint. Otherwise it is written as infeasible, and the report gives each violated constraint with its corner, figure and limit, the Z_T x BW product at every corner and the spread of Z_T.

Geometry during the search
--------------------------

``diopter predict`` carries every device to its own fingers with an ngspice run per corner at the predicted bias, repeated until the loop settles. The search cannot afford that for every candidate. Two runs at each of the nine corners cost about as much as the rest of an evaluation again, so the search takes the corrections once per corner at the start point of each search, with the thermal factors, and holds them per device while the widths move. The later rounds start from the best points of the earlier ones, so their corrections are taken near the end point. The final check of the best point runs ``diopter predict`` and so uses corrections taken at the point itself.

``make study-geometry`` (study/geometry_sizing.tcl) gives the cost of holding them on the committed optimum, at commit 16cd8a4. The bandwidth and peaking are the worse of the views with and without the wells' junctions, with the wiring of design/tia/wiring_fit.txt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (GHz), own / held / none
     - Peaking (dB), own / held / none
   * - tt
     - 5.54 / 5.57 / 5.39
     - 1.63 / 1.72 / 1.48
   * - tt_cold
     - 5.56 / 5.60 / 5.41
     - 1.54 / 1.64 / 1.34
   * - tt_hot
     - 5.21 / 5.23 / 5.09
     - 1.17 / 1.25 / 1.04
   * - ss
     - 4.54 / 4.57 / 4.40
     - 1.66 / 1.77 / 1.40
   * - ss_cold
     - 4.47 / 4.50 / 4.32
     - 1.87 / 1.97 / 1.44
   * - ss_hot
     - 4.41 / 4.43 / 4.29
     - 1.34 / 1.43 / 1.15
   * - ff
     - 6.32 / 6.35 / 6.17
     - 0.90 / 0.98 / 0.74
   * - ff_cold
     - 6.51 / 6.55 / 6.36
     - 0.92 / 1.00 / 0.74
   * - ff_hot
     - 5.66 / 5.69 / 5.53
     - 0.38 / 0.43 / 0.23

Own is the corrections taken at the optimum itself, as ``diopter predict`` takes them. Held is the corrections taken at the first start of design/tia/starts.txt and held at the optimum's widths, which is what the first round of a search sees at its end. None is the reference device alone, as the optimiser judged every candidate before the correction. Held reads the bandwidth 0.02 to 0.04 GHz high and the peaking up to 0.10 dB high (ss and ss_cold), against 0.12 to 0.16 GHz low and up to 0.42 dB low with none. Held here includes the corrections that the search takes again for M3, M4, M5 and M8, whose finger counts differ from the first start's (70 against 211, 9 against 7, 9 against 8 and 3 against 4). Z_T moves by less than 0.1 dB in every view. The same script times one evaluation with the corrections held at 0.98 s and one device run at 0.15 s, so two runs at each corner for every candidate would add 2.8 s to each evaluation.

A device's junctions per width move in a step when its finger count changes, so a correction held from the start would miss the step. The search therefore takes a device's correction again, in one device run per corner at the start's bias, the first time that device takes a finger count other than the start's, and keeps it for that count. The optimiser's finger rule takes M2 from four fingers to five at 22.5 um. The same script, from commit a2a97dd, puts M2 on either side of that step, with the rest of the committed optimum (M2 in five fingers), and compares the corrections held whatever the count, as the search takes them, and as taken at the sizes themselves:

.. list-table::
   :header-rows: 1

   * - M2
     - Corner
     - headroom_m2 (mV), held / search / own
     - Branch current (uA), held / search / own
   * - 22.40 um, 4 fingers
     - ss_cold
     - 44.8 / 42.0 / 41.9
     - 223.9 / 227.7 / 227.6
   * - 22.40 um, 4 fingers
     - ff_hot
     - 58.6 / 55.9 / 56.0
     - 577.3 / 582.2 / 582.0
   * - 22.60 um, 5 fingers
     - ss_cold
     - 44.5 / 44.5 / 47.2
     - 224.7 / 224.7 / 221.0
   * - 22.60 um, 5 fingers
     - ff_hot
     - 58.1 / 58.1 / 60.6
     - 579.0 / 579.0 / 574.5

Held whatever the count, the two sizes look alike (44.8 against 44.5 mV at ss_cold), where their own corrections put five fingers 5.3 mV ahead, and M2's headroom is the constraint that binds at ss_cold (``diopter:bias:headroom``). As the search takes them, four fingers come within 0.1 mV of their own figure and five fingers lie 2.5 mV ahead, so the two are ranked the right way round. The five-finger size still reads 2.7 mV under its own figure, because its correction was taken at the committed optimum's bias, which its narrower M2 has moved. The final check with ``diopter predict`` takes the corrections at the point itself. The table check's sized score gives the error of a correction carried over a move of bias (Device tables, section Geometry).

The committed sizes were made without the correction and on the first tables' grid, and they stay as they are. design/tia/optimum.txt names no grid, so ``diopter size`` sizes it on the first grid (Device tables, section Grid), which reproduces the committed point and sizes exactly, and ``make check-sizes`` compares them with the sizing they were made with. The point file records the grid in its header, and ``diopter predict`` sizes the point's widths on it before it solves the corners on the full grid. An optimum that the optimiser writes now names the full grid. The same script sizes the committed point again at tt on the full grid, first as before and then with each device's correction until no width moves by 0.1 % (three passes):

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Committed (um)
     - Full grid
     - Full grid, corrected
   * - M1
     - 1
     - 4.535
     - +0.02 %
     - +0.51 %
   * - M2
     - 5
     - 25.090
     - -0.01 %
     - -0.01 %
   * - M3
     - 70
     - 348.331
     - +0.01 %
     - +0.00 %
   * - M4
     - 9
     - 44.571
     - -0.11 %
     - -0.13 %
   * - M5
     - 9
     - 43.574
     - +0.29 %
     - +0.46 %
   * - M6
     - 1
     - 6.906
     - -0.55 %
     - +0.22 %
   * - M7
     - 1
     - 3.615
     - +0.23 %
     - +3.07 %
   * - M8
     - 3
     - 16.797
     - +0.00 %
     - +0.60 %

M7, one finger of 3.6 um, carries 2.9 % less current per width than the reference device at its bias and would grow most. Every other device keeps its current per width within 0.7 % of the reference device's at these fingers, so the correction changes their capacitances far more than their widths. The peaking's margin of 1.3 dB was set while the tool read the peaking up to 0.43 dB under signoff's after extraction. With the correction it reads within 0.21 dB of signoff's at every corner (Prediction, section The prediction check), so the margin can be looked at again when the optimiser next runs. It is left as it is for now, because the committed sizes stay.

Candidates
----------

The optimiser searches one candidate at a time, and the variables of the starts file select it. The base candidate is the TIA of diopter-sizer architecture, with the 16 variables above. Three more carry a change that the bias reference study of doc/tia.rst weighs against it.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Change
     - Added variables
   * - ``degenerated``
     - R3 of rppd from vdd to M3's source (net s3), with M3 in its own n-well on s3
     - ``r3_ohm``, 100 to 2000 ohm (log)
   * - ``cascode``
     - M9 (nmos, gate at vdd) between n2 and M5's drain (net n5), so M5 can be short and its Miller capacitance leaves the input
     - ``gm_id_m9`` (2 to 22 /V), ``l_m9`` (0.13 to 2 um, log)
   * - ``trimmed``
     - M1's width set on each die by a 2-bit code, in steps of ``trim_step`` of its own width about the middle of the four codes
     - ``trim_step``, 0.02 to 0.4 (log)

The topology of a sizes or point file follows from its devices in the same way, so a file with R3 is drawn, netlisted and predicted with R3. A DC node of a topology is balanced between the branch that supplies it and the branch that draws from it (R3 supplies s3 and M3 draws from it, M9 supplies n5 and M5 draws from it), and at tt R3 drops the branch current from vdd to set V(s3). The tool models rppd from ngspice runs of the kit's model: 260 ohm per square on the width grown by 12 nm, 35 ohm um at each head, +170 ppm/K on the body and -950 ppm/K on the heads. Every resistor is drawn 2 um wide, so 100 ohm is its least length of 0.5 um. R3's thermal noise, 4kT/R, enters the noise sum across its two nets. With R3 the output's DC conductance is gm3 / (1 + gm3 R3), and its spread replaces that of gm3 as a constraint, since the reason for holding gm3 was to hold that conductance.

A trimmed die picks its code from a quantity it can measure, never from its corner. The test set drives a small current into ``in`` at 1 MHz, measures each of the four codes' transimpedance and keeps the one nearest the target, the 1 MHz transimpedance that M1's own width gives at tt. Of two codes equally near, the lower one wins. The optimiser does the same at every corner, with the tables, before it judges the corner at the chosen code. diopter predict knows no trim, so the final check of a trimmed point uses the search's own evaluation with the thermal factors taken at that point.

Sizes
-----

``diopter size`` splits each width into fingers near 5 um, the finger width of the tables' reference device, so that the tables describe the layout's devices as closely as they can. Each finger is put on the 10 nm grid and is at least 0.3 um wide. The point file gives gm/ID and ID for M1, M2, M3, M5 and M7 (M7's gm/ID from its bias at the nodes), and the resistances of M4, M6 and M8 (R6 and R8 from the nodes). ``make check-sizes`` reruns ``diopter size`` on the committed point and requires the committed point file and sizes, and ``make check-optimise`` runs the whole optimiser on a specification out of reach (Z_T of at least 80 dBohm at tt alone, 3 evaluations) and requires it to say infeasible.

Wiring
------

design/tia/wiring.txt holds the capacitance between each pair of the TIA's nets, summed from signoff's extracted netlist by ``diopter wiring`` (``make wiring`` after a sign-off run). vdd and vss are ground in the network, so a capacitance to either of them loads its net alone, while one between two inner nets couples them. The file names the sign-off run and the commit that it was measured on. The sizes change the wiring, so the loop is: optimise, size, draw, extract, measure the wiring, and optimise again from the last point.

The search used to hold the wiring fixed while it moved the sizes. That was close enough while the sizes moved little between layouts, but the TIA with R3 grew M3 from 11 to 112 fingers, and the coupling of M3's drain and source straps grew with it, from 6.8 to 71.7 fF between ``out`` and s3 (doc/tia.rst, Layout). The search now takes design/tia/wiring_fit.txt, which ``make wiring-fit`` (``diopter wiring-fit``) fits to two layouts whose extractions are committed: design/tia/wiring.txt on the layout of design/tia/wiring_sizes.txt and design/tia/wiring_wide.txt on the layout of design/tia/wiring_wide_sizes.txt. Each pair has a fixed part and a part per finger of the devices with a drain, gate or source on both of its nets. A pair gets the part per finger only where those fingers grow by half or more from one layout to the other, because a slope over one or two fingers is mostly the noise of the routing, and every other pair keeps the larger of its two values. ``diopter predict`` takes either kind of file. Magic writes the body of a poly resistor as a conductor on no net, tied to ground by an Rfloat resistor, so ``diopter wiring`` sums its capacitance apart, names it in the file's header and leaves it out of the pairs.

The junction of each n-well off the supply is not in the extraction at all (doc/tia.rst, Well junctions), so the tool adds it to the network wherever the wiring is given. The layout draws one PMOS row in each well, nf (L + 0.38) + 0.92 um wide and the finger plus 1.42 um tall, and the junction is the kit's deep n-well diode of that outline at the well's voltage, with its bottom, edge and corner terms graded as the kit's model grades them. It scales with the device, so the search sees it grow with M3 and M4.

On the first cut the wiring brings the prediction close to signoff's extracted figures (the search's figures with the first cut's wiring against the extracted run of doc/tia.rst):

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - Bandwidth (GHz)
     - Peaking (dB)
     - Z_in (ohm)
   * - tt
     - 47.30 / 47.52
     - 5.27 / 5.32
     - 1.84 / 1.48
     - 74.2 / 75.8
   * - ss_cold
     - 46.92 / 47.21
     - 4.14 / 4.21
     - 5.13 / 3.75
     - 147.9 / 148.1
   * - ss_hot
     - 49.86 / 50.05
     - 4.12 / 4.13
     - 1.64 / 1.23
     - 98.2 / 99.6
   * - ff_cold
     - 44.86 / 45.16
     - 6.68 / 6.76
     - 1.74 / 1.46
     - 56.8 / 58.5

The prediction is 0.2 to 0.3 dB low in Z_T and up to 4 % low in bandwidth, and it overstates the peaking by up to 1.4 dB where the peaking is large, so each error leans to the safe side.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make optimise``
     - the whole search, then ``make size`` (outside CI; ``SEARCH_SEED``, ``SEARCH_STARTS``, ``EVALUATIONS`` and ``ROUNDS`` set it)
   * - ``make size``
     - design/tia/point.txt and design/tia/sizes.txt from design/tia/optimum.txt
   * - ``make wiring``
     - build/wiring/wiring.txt from the last sign-off run's extraction, to set beside the fit
   * - ``make wiring-fit``
     - design/tia/wiring_fit.txt from the two committed extractions and their sizes
   * - ``make check-sizes``
     - the committed point and sizes against a fresh ``diopter size``
   * - ``make check-optimise``
     - the optimiser's infeasible path, on the built tables
