Regulated-cascode TIA
=====================

The TIA takes the photodiode current at ``in`` and gives a single-ended voltage at ``out`` that rises with it. M2 is the common-gate input. A1 (M5 with the triode load M6) and A2 (M7 with the triode load M8) drive the gate of M1 from the input node, so M1 sinks exactly the current that M2 passes. A1 also drives M2's gate. M3 with its gate resistor M4 loads the output as an active inductor, and R3, a resistor of the kit's unsalicided p+ poly (rppd), sits between vdd and M3's source (net s3). M3 has an n-well of its own tied to s3, and M4 one tied to ``out``. Every transistor is a thin-oxide sg13_lv device, and R3 is the only passive in the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - photodiode current, flowing into the pin
   * - out
     - output
     - voltage, rising with input current
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - ground
     - ground and substrate


The sizes are the optimiser's (doc/optimise.rst), from the third attempt on the bandwidth and the peaking (Attempt 3 on bandwidth and peaking, The adopted sizes). R3 came out of the bias reference study below. The sizes of attempt 2, the sizes without R3 and the hand-sized first cut that came before them are kept as well, because their runs explain where the feasible region of the topology ends.

Bias
----

Nothing references the branch current. The loop through A1, A2 and M1 settles the input node where M1 sinks M2's current, so the current follows from the thresholds of every device in the loop, and it spreads 2.5 to 1 over the corners. Without R3 the output's DC conductance is gm3, which followed that current and spread 1.5 to 1, and Z_T followed it, because Z_T is close to 0.65 / gm3 at every corner. With R3 the output's conductance is gm3 / (1 + gm3 R3). M3 now runs near weak inversion with gm3 R3 between 2 and 3.5, so the conductance leans on R3. R3 moves by under 0.4 % over the specification's temperatures, because its body and its heads have temperature coefficients of opposite sign, and by about 10 % over the kit's resistor corners, which the specification does not run. R3 drops about 0.11 V from vdd, which comes out of M2's VDS, and M3's own well keeps its threshold free of body effect.

Closing the corners
-------------------

The sizes without R3 met zt after extraction but missed bw, bw_mismatch, peaking and zin, and the optimiser found no feasible point of the plain topology. The product Z_T x BW stayed near 1.3 THzohm at every corner while Z_T spread 1.58 to 1, and zt of at least 46 dBohm with bw of at least 5 GHz needs a spread of about 1.3 to 1. ``make study-bias`` (``tclsh study/bias_reference.tcl``) weighs four candidates against each other. Each is searched by ``diopter optimise`` with the same budget as the sizes without R3 (seed 1, five drawn starts, 1500 evaluations a search, two rounds) from the starts of study/bias_reference_starts.txt, on the wiring of the base layout (study/bias_reference_wiring.txt). Each result is then sized, netlisted and run in ngspice at the nine corners with that wiring as capacitors, and with the kit's deep n-well diode on every well off the supply, as laid out for the sizes (see Well junctions below).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Change
     - Why
   * - base
     - none
     - the sizes without R3 (their search was run before the study, with the same budget and wiring)
   * - degenerated
     - R3 from vdd to M3's source, M3 in its own well
     - holds the output conductance near 1/R3 rather than gm3
   * - cascode
     - M9 (gate at vdd) between n2 and M5's drain
     - lowers the input capacitance, since M5 can be short and its Miller capacitance leaves the input, to raise Z_T x BW
   * - trimmed
     - M1's width set on each die by a 2-bit code
     - the bias trim of the later releases brought forward as a reference for the branch current, its code picked on the die from its own measured 1 MHz transimpedance

A reference that holds gm3 through the branch current, such as a constant-gm generator with an rppd resistor that sinks a set current from the input node, was weighed by hand and not searched. The loop fixes the branch current where M2's and M1's currents meet as functions of V(in), and a fixed current added at the input moves only the meeting point, so the branch current keeps the same spread from the thresholds. This is the ideal constant current into the input node that diopter-sizer architecture (Budgets and design risks) reports as no help. R3 holds the conductance that the current sets, rather than the current, and needs no start-up circuit.

The worst figure of each candidate over the nine corners, from the ngspice runs (the violation is the search's own, without the well junctions for the base, degenerated and cascode searches, which ran before the tool modelled them):

.. list-table::
   :header-rows: 1

   * - Candidate
     - Weighted violation
     - Z_T least (dBohm)
     - Z_T spread (dB)
     - BW least (GHz)
     - Peaking worst (dB)
     - Z_in worst (ohm)
     - Noise worst (pA/rtHz)
     - IDD at tt (mA)
     - Gate + resistor area (um2)
   * - base
     - 6.079
     - 45.88
     - 4.12
     - 3.93
     - 2.12
     - 125.4
     - 20.5
     - 1.796
     - 37.5
   * - degenerated
     - 0.379
     - 45.99
     - 2.12
     - 4.01
     - 2.16
     - 63.1
     - 28.0
     - 1.882
     - 349.7 + 4.3
   * - cascode
     - 8.064
     - 45.74
     - 4.30
     - 3.90
     - 2.15
     - 122.1
     - 20.8
     - 1.785
     - 44.8
   * - trimmed
     - 2.588
     - 46.23
     - 1.22
     - 4.53
     - 2.01
     - 102.7
     - 23.4
     - 1.977
     - 37.4

The degenerated candidate comes out far ahead: its search's violation is 0.38 against 6.08 for the base, its Z_T spread is 2.1 dB against 4.1 dB, and its zin has twice the margin, because the search can spend gm2 and A1's gain on zin once Z_T no longer hangs on gm3. Its weak point in this table is the bandwidth with the well junctions, because its search did not see them and chose an M3 of 1065 um, whose well puts about 150 fF on s3. The cascode gains nothing. Its search kept M5 at 0.27 um, its Z_T x BW stayed at 1.10 to 1.21 THzohm and it ended worse than the base. The trim holds Z_T within 1.22 dB, the smallest spread of the four, but it pays in product. Each code that raises M1's width to lift a slow die's current also lowers R_in and Z_T x BW with it (1.00 to 1.10 THzohm in its search), so the ss corners stay under 5 GHz, and the peaking moves with the code. The code that the study picks in ngspice from the 1 MHz transimpedance is the one that the optimiser picks from the tables at every corner (2 at the tt corners, 3 at the ss corners and 0 at the ff corners). A trim also cannot be signed off as one netlist at every corner, since each die carries its own code, and it needs a test current and a code register that the cell does not have. We therefore built the degenerated candidate, which needs no start-up circuit, no calibration and no pin.

The degenerated candidate at the kit's resistor corners (res_bcs and res_wcs, about 10 % under and over in sheet resistance), crossed with every MOS corner (build/study/bias_reference/degenerated/crossed.txt), moves Z_T by about 1 dB, as R3 does: its least Z_T is 45.49 dBohm at ff_cold with res_bcs and its least bandwidth 3.49 GHz at ff_hot with res_wcs, against 45.99 dBohm and 4.01 GHz at res_typ. The crossing of the built sizes follows under Well junctions.

The change had a design review before it was built (doc/design_review.rst, Fourth review). The reviewer found that R3 costs M2 about 0.15 mV of headroom per ohm at ss_cold, raises zin, and leaves the spread to be settled together with the headroom, which is what the optimiser then did. The reviewer found the loops stable, the active inductor passive to 200 GHz and no new start-up state.

Attempt 2: sizes from the optimiser with R3
-------------------------------------------

``make optimise SEARCH_STARTS=3`` (doc/optimise.rst) searched the degenerated candidate again with the junctions of the wells and with the wiring of its first layout (tests/cases/sizes_degenerated.txt, the sizes without R3 and R3 of 1.00 um, 49.4 fF in all, design/tia/wiring.txt). It started from the study's best degenerated point, the sizes without R3 with R3 at 150 ohm, the first cut, the budget start of diopter-sizer architecture and three starts drawn with seed 1, 7 searches of 1500 evaluations and 3 more from the better half. It took 50 min 36 s while the study's other searches shared the machine. It found no feasible point. Its best has a weighted violation of 1.59, against 6.08 for the sizes without R3. design/tia/optimum.txt was written as infeasible, and design/tia/point.txt and design/tia/sizes.txt held the sizes of its point from 83aeca7 until attempt 3:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Device
     - W (um)
     - L (um)
     - Fingers
   * - branch current (M1, M2, M3)
     - 352.0 uA
     - M1
     - 5.33
     - 0.13
     - 1
   * - M5 current
     - 441.0 uA
     - M2
     - 20.96
     - 0.15
     - 4
   * - M7 current
     - 1132.8 uA
     - M3
     - 557.76
     - 0.17
     - 112
   * - gm/ID of M1
     - 6.60 /V
     - M4
     - 25.15
     - 0.13
     - 5
   * - gm/ID of M2
     - 10.77 /V
     - M5
     - 42.08
     - 0.31
     - 8
   * - gm/ID of M3
     - 21.38 /V
     - M6
     - 5.91
     - 0.13
     - 1
   * - gm/ID of M5
     - 11.25 /V
     - M7
     - 4.10
     - 0.13
     - 1
   * - R4
     - 236.8 ohm
     - M8
     - 18.84
     - 0.34
     - 4
   * - R3
     - 319.6 ohm
     - R3
     - 2.00
     - 2.20
     - 1

M3 runs at a gm/ID of 21.4 /V, near the top of the search's range, in 112 fingers (558 um), so that gm3 R3 stays between 2 and 3.5 and M3's VSG stays small enough to leave M2 its headroom under the 0.11 V that R3 drops. R3 is 2.00 by 2.20 um. The supply current is 1.94 mA at tt on the schematic (``make bias``).

The optimiser's own prediction at that point, with the wiring, the well junctions and PSP's noise at the point (build/optimise/report.txt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - Noise (pA/rtHz)
     - IDD (mA)
     - gm2 (mS)
     - Output conductance (mS)
     - Z_T x BW (THzohm)
   * - tt
     - 46.45
     - 5.98
     - 2.06
     - 43.1
     - 27.0
     - 1.926
     - 3.79
     - 2.21
     - 1.256
   * - tt_cold
     - 46.20
     - 6.07
     - 1.64
     - 44.7
     - 24.5
     - 1.959
     - 3.71
     - 2.24
     - 1.238
   * - tt_hot
     - 47.15
     - 5.62
     - 1.61
     - 45.6
     - 28.2
     - 1.925
     - 3.95
     - 2.22
     - 1.281
   * - ss
     - 47.30
     - 4.93
     - 1.97
     - 59.6
     - 25.7
     - 1.563
     - 3.09
     - 2.05
     - 1.141
   * - ss_cold
     - 47.07
     - 4.91
     - 1.99
     - 63.9
     - 23.3
     - 1.600
     - 2.98
     - 2.07
     - 1.108
   * - ss_hot
     - 47.88
     - 4.77
     - 1.78
     - 59.8
     - 27.4
     - 1.561
     - 3.33
     - 2.08
     - 1.181
   * - ff
     - 46.18
     - 6.89
     - 0.84
     - 34.5
     - 27.8
     - 2.421
     - 4.79
     - 2.37
     - 1.403
   * - ff_cold
     - 45.81
     - 7.16
     - 0.64
     - 34.1
     - 25.7
     - 2.463
     - 4.78
     - 2.41
     - 1.397
   * - ff_hot
     - 46.97
     - 6.24
     - 0.42
     - 38.7
     - 28.2
     - 2.405
     - 4.78
     - 2.35
     - 1.392

The violated constraints are bw at the three ss corners (4.77 GHz at ss_hot), zt at ff_cold (45.81 dBohm), the peaking at tt (2.06 dB), M2's headroom at ff_cold (46 mV), M1's at ff_hot (49 mV) and the spread of gm2 (1.61 to 1). The output conductance spreads 1.18 to 1 and Z_T 1.27 to 1 (2.07 dB), against 1.58 to 1 without R3, so R3 did what it was chosen for. What is left is the product. It sits at 1.39 to 1.40 THzohm at the ff corners but falls to 1.11 to 1.18 THzohm at the ss corners, where A1 runs short of current and the n2 pole drops.

``make check-predict`` holds this prediction without the wiring against ngspice on the schematic at the nine corners, and every figure that it judges lies within its bounds. The paper's relations know no R3, so the check prints them without judging them (pending row ``diopter:relations:degenerated``).

After extraction
~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml`` on the regenerated layout passes drc, lvs and pex, with 160.0 fF of wiring against the 49.4 fF that the search took (see Layout). The cell is 1415.2 um2. Every row after extraction, with signoff's own extracted netlist, which carries no well junction:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - zin (ohm)
     - noise (pA/rtHz)
     - idd (mA)
     - startup (mV)
   * - tt
     - 47.08
     - 6.04
     - 3.48
     - 47.4
     - 24.4
     - 1.846
     - 0.00
   * - tt_cold
     - 46.86
     - 6.15
     - 3.16
     - 49.0
     - 22.1
     - 1.873
     - 0.00
   * - tt_hot
     - 47.67
     - 5.72
     - 3.08
     - 49.7
     - 25.8
     - 1.846
     - 0.00
   * - ss
     - 47.82
     - 4.98
     - 3.01
     - 63.9
     - 23.5
     - 1.510
     - 0.00
   * - ss_cold
     - 47.64
     - 4.97
     - 2.60
     - 68.4
     - 21.3
     - 1.542
     - 0.00
   * - ss_hot
     - 48.31
     - 4.83
     - 2.86
     - 63.8
     - 25.2
     - 1.509
     - 0.00
   * - ff
     - 46.85
     - 7.04
     - 2.77
     - 38.6
     - 24.9
     - 2.296
     - 0.00
   * - ff_cold
     - 46.54
     - 7.32
     - 2.65
     - 38.2
     - 23.0
     - 2.327
     - 0.00
   * - ff_hot
     - 47.52
     - 6.47
     - 2.26
     - 42.7
     - 25.6
     - 2.283
     - 0.00

Over the 30 mismatch samples at tt, zt lies within 46.97 to 47.24 dBohm, bw within 5.92 to 6.09 GHz, peaking within 3.20 to 3.74 dB, zin within 46.65 to 49.26 ohm, noise within 23.85 to 24.72 pA/rtHz and idd within 1.82 to 1.86 mA.

zt now holds at every corner and sample (46.54 dBohm least, at ff_cold), and zin holds with more than 50 ohm to spare (68.4 ohm at ss_cold against 120). bw_mismatch holds as well (5.92 GHz least), because tt sits at 6.04 GHz. noise, idd and startup hold as before. Three rows miss, each as attempt 2 of 3:

- bw, 4.83 GHz at ss_hot and 4.98 and 4.97 GHz at ss and ss_cold (at least 5);
- peaking, 3.48 dB at tt and over 2 dB at every corner (at most 2);
- peaking_mismatch, 3.74 dB at tt sample 28, every sample over.

The peaking misses because signoff's netlist lacks the junction of M3's well, with which the sizes were found (next section). Z_T spreads 1.23 to 1 after extraction (46.54 to 48.31 dBohm), so the spread is closed. Z_T x BW is 1.54 to 1.55 THzohm at the ff corners and 1.20 to 1.26 THzohm at the ss corners, so bw misses at ss for want of product rather than of spread.

Well junctions
~~~~~~~~~~~~~~

The kit's Magic extraction rules give no n-well a junction to the substrate, so neither signoff's extracted netlist nor the schematic carries the junction of M3's well on s3 or of M4's well on ``out``. A well on vdd needs none, because its junction sits across the supply. At attempt 2's sizes M3's well is 62.5 by 6.4 um, which is 69 fF at its voltage at tt, and M4's is 13 fF. The kit models no plain n-well junction, so the tool takes its deep n-well diode (ddnwpsub) of the same area and edge as a stand-in, and the layout writes each well's outline beside the GDS (build/gds/tia_wells.txt). The tool's network carries both junctions wherever it carries the wiring, and the optimiser searched with them (doc/optimise.rst).

``make wells`` (``tclsh study/well_junctions.tcl``) runs signoff's extracted netlist at the nine corners with and without those diodes on its wells (pending row ``diopter:pex:well-junctions`` for signoff's part). Each cell gives the figure without / with the junctions:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
   * - tt
     - 47.08 / 47.08
     - 6.04 / 5.57
     - 3.48 / 1.52
     - 47.42 / 47.42
   * - tt_cold
     - 46.86 / 46.86
     - 6.15 / 5.66
     - 3.15 / 1.31
     - 49.03 / 49.03
   * - tt_hot
     - 47.67 / 47.67
     - 5.72 / 5.24
     - 3.08 / 1.24
     - 49.72 / 49.72
   * - ss
     - 47.82 / 47.82
     - 4.98 / 4.62
     - 3.01 / 1.73
     - 63.87 / 63.87
   * - ss_cold
     - 47.64 / 47.64
     - 4.97 / 4.62
     - 2.60 / 2.03
     - 68.36 / 68.36
   * - ss_hot
     - 48.31 / 48.31
     - 4.83 / 4.47
     - 2.86 / 1.58
     - 63.84 / 63.84
   * - ff
     - 46.85 / 46.85
     - 7.04 / 6.37
     - 2.77 / 0.69
     - 38.64 / 38.64
   * - ff_cold
     - 46.54 / 46.54
     - 7.32 / 6.63
     - 2.65 / 0.79
     - 38.22 / 38.22
   * - ff_hot
     - 47.52 / 47.52
     - 6.47 / 5.78
     - 2.26 / 0.59
     - 42.70 / 42.70

The junctions leave Z_T and Z_in as they are and take the bandwidth down by 7 to 11 %, to 4.47 GHz at ss_hot. They also damp the active inductor, whose peaking falls from 3.48 to 1.52 dB at tt and reaches 2.03 dB at ss_cold. So with the junctions, which the layout has, the design misses bw at the three ss corners (4.47 to 4.62 GHz) and the peaking by 0.03 dB at ss_cold, and it meets every other row. Without them, as signoff sees it, it misses the peaking at every corner. A design that rests on a parasitic which the sign-off cannot see, and whose value here comes from a stand-in model, is not one we would sign off by hand either. We planned to make the damping an element of its own in the next attempt (a capacitor from s3 to vss that signoff extracts, or a smaller M3 well), so that both views agree. Attempt 3 found sizes that hold the peaking in both views without such an element instead (below).

At attempt 2's sizes with the kit's resistor corners and the junctions (``make wells RES=bcs`` and ``make wells RES=wcs``), Z_T lay within 46.01 to 48.78 dBohm and the bandwidth fell to 4.39 GHz at ss_hot with res_wcs, while the peaking reached 2.15 dB at ss_cold with res_bcs.

Attempt 3 on bandwidth and peaking
----------------------------------

This attempt asks the sizes to hold in both views at once, the extraction as signoff sees it and the same netlist with the well junctions. It ended with the sizes of a search that holds the peaking at 1.3 dB in the tool's network (The adopted sizes, below). In both views they meet the peaking at every corner and over the 30 samples, and the step's overshoot as well. They miss bw at the three ss corners, by 4 to 6 % in signoff's view and by 10 to 12 % with the junctions. No sizing that the searches found does better at ss without giving up Z_T at ff_cold or the peaking, so bw is recorded as out of reach by sizing after three attempts (Record of the three attempts).

Candidates that take the dependence away
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each candidate was first tried on the extracted netlist of attempt 2's sizes (signoff's run at 263c836), edited by hand and run at the nine corners with and without the well junctions (``study/well_junctions.tcl``). The capacitors are ideal here, to see what a damping element can do at best before a cap_cmim with its own parasitics is drawn. Each cell gives the worst over the nine corners without / with the junctions:

.. list-table::
   :header-rows: 1

   * - Candidate
     - BW least (GHz)
     - Peaking worst (dB)
   * - attempt 2's sizes
     - 4.83 / 4.47
     - 3.48 / 2.03
   * - 100 fF from s3 to vss
     - 4.48 / 4.18
     - 2.06 / 1.60
   * - 200 fF from s3 to vss
     - 4.21 / 3.95
     - 1.59 / 1.11
   * - 400 fF from s3 to vss
     - 2.26 / 1.33
     - 0.56 / 0.14
   * - M3's body on vdd
     - 2.13 / 1.93
     - 1.09 / 1.00
   * - M4's body on vdd
     - 4.74 / 4.51
     - 3.21 / 3.11

A damping capacitor on s3 does what it should. At 200 fF, three times the junction, the two views' peaking lies within 0.5 dB of each other and under 2 dB. It costs 13 % of the bandwidth at ss_hot, which the ss corners do not have to give. Putting M3's body on vdd removes its well's junction, but M3's 112 source junctions then sit between s3 and vdd, and the body effect lowers gm3, so the bandwidth collapses to about 2 GHz. M4's body on vdd moves its 13 fF into the extraction and changes little. A smaller M3 well needs a smaller M3, because the well is the device's own outline plus its margins. So no candidate closes both views at attempt 2's sizes, and the damping capacitor is only worth drawing together with sizes that have the bandwidth to pay for it. The searches below found no such sizes. They hold the peaking in both views without a capacitor, and the bandwidth at ss, which a capacitor can only lower, is the row that misses. So the capacitor was not drawn, and the tool's support for it (doc/design_review.rst, Fifth review) was not built.

Where the product goes
~~~~~~~~~~~~~~~~~~~~~~

``tclsh study/product.tcl design/tia/optimum.txt design/tia/wiring_fit.txt build/tables ss_hot tt ff_cold``, run while design/tia/optimum.txt held attempt 2's point, takes the tool's network at that point, lowers each net's capacitance to ground by a tenth in turn and gives the change in bandwidth:

.. list-table::
   :header-rows: 1

   * - Corner, view
     - Z_T (ohm)
     - BW (GHz)
     - in
     - n2
     - n3
     - out
     - s3
     - g3
   * - ss_hot, junctions
     - 247.6
     - 4.46
     - +3.8 %
     - +0.3 %
     - +0.7 %
     - +1.1 %
     - +0.5 %
     - +0.2 %
   * - ss_hot, bare
     - 247.6
     - 4.79
     - +4.1 %
     - +0.3 %
     - +0.7 %
     - +1.0 %
     - 0.0 %
     - +0.2 %
   * - ff_cold, junctions
     - 195.2
     - 6.71
     - +3.7 %
     - +0.1 %
     - +0.7 %
     - +1.2 %
     - +0.6 %
     - +0.2 %

The input node holds most of the bandwidth at every corner, and the n2 pole of A1 holds almost none. The input's capacitance is mostly the 200 fF photodiode, so it cannot be made smaller. What moves between the corners is the resistance that it sees. Z_in is 60 ohm at ss_hot against 34 ohm at ff_cold in the tool's prediction, because gm2 (1 + A1) falls with the slow devices and the heat. The product is lost in R_in at the ss corners, so the lever is gm2 and A1's gain at ss within the supply current, which is what the search trades.

One variable at a time
~~~~~~~~~~~~~~~~~~~~~~

``tclsh study/levers.tcl study/attempt3/optimum.txt design/tia/wiring_fit.txt build/tables`` takes the first search's point of this attempt (below), moves each search variable by 10 % on its own and gives the tool's least Z_T, least bandwidth and worst peaking over the nine corners and both views, and the greatest supply current. At the point itself these are 45.69 dBohm at ff_cold, 4.30 GHz at ss_hot with the junctions, 1.73 dB at ss_cold without them, and 2.401 mA at ff_cold. The moves that raise the least bandwidth by 0.1 GHz or more are these:

.. list-table::
   :header-rows: 1

   * - Move
     - Z_T least (dBohm)
     - BW least (GHz)
     - Peaking worst (dB)
     - IDD greatest (mA)
   * - branch current +10 %
     - 45.34
     - 4.43
     - 1.96
     - 2.445
   * - gm/ID of M1 +10 %
     - 44.81
     - 4.60
     - 3.02
     - 2.415
   * - gm/ID of M5 +10 %
     - 45.21
     - 4.57
     - 3.00
     - 2.397
   * - L of M2 +10 %
     - 45.45
     - 4.41
     - 2.33
     - 2.400
   * - R3 -10 %
     - 45.16
     - 4.40
     - 1.88
     - 2.401

Every move that buys bandwidth at ss pays for it in Z_T at ff_cold, in peaking, or in both. More current in the branch or more gain in A1 (M5 further into weak inversion, M1 with more gm) lowers R_in at every corner alike, so the ratio between the corners stays and the ff corners lose the Z_T. A lower R3 does the same through the output. The moves that lower the peaking (M4's resistance -10 % gives 1.42 dB, the branch current -10 % 1.43 dB) each cost 0.05 to 0.17 GHz. So a 16 % rise of the least bandwidth at an unchanged Z_T is not within reach of any one variable, and the searches below show that no mix of them reaches it either.

The search
~~~~~~~~~~

The optimiser (doc/optimise.rst) now judges the bandwidth and peaking at each corner as the worse of two responses of the network, with the wells' junctions and without them. It holds its own margins inside the rows: a predicted bandwidth of at least 5.3 GHz, a peaking of at most 1.7 dB (1.3 dB from the searches with a tighter margin on) and a supply current of at most 2.4 mA. The rows themselves are unchanged. Its wiring now follows the finger counts (design/tia/wiring_fit.txt, ``make wiring-fit``). Each net pair has a fixed part and a part per finger of the devices whose drain, gate or source lies on both of its nets, fitted to the two layouts whose extractions are committed. The pair gets a part per finger only where those fingers grow by half or more between the two layouts, which holds for out to s3 (0.640 fF a finger of M3), g3 to s3 (0.191 fF) and g3 to out (0.093 fF). Every other pair keeps the larger of its two measured values. The fit gives 161.7 fF for the layout of attempt 2's sizes, where signoff measured 159.3 fF, and 68.3 fF for the first R3 layout, where it measured 49.4 fF, so it errs towards more wiring.

At attempt 2's point the new search sees a weighted violation of 19.65 where the old one saw 1.59. Without the junctions the tool predicts a peaking of 4.14 dB at tt, against 3.48 dB from signoff, and with them 2.12 dB against 1.52 dB from ``make wells``, so it leans towards more peaking by about 0.6 dB. Its bandwidth agrees within 0.1 GHz without the junctions (6.03 against 6.04 GHz at tt, 4.79 against 4.83 GHz at ss_hot).

The first search
~~~~~~~~~~~~~~~~

``tclsh bin/diopter optimise signoff/tia.limits.toml build/tables design/tia/wiring_fit.txt design/tia/starts.txt build/attempt3/optimum.txt build/attempt3 1 2 600 2`` ran 9 searches of 600 evaluations (the four rows of design/tia/starts.txt and two drawn starts with seed 1, then the better three again) in 2309 s on three cores. It ended infeasible at a weighted violation of 5.87 (study/attempt3/optimum.txt). That run's final check judged the bandwidth and peaking with the junctions only, a gap that ``diopter predict`` now closes by taking the worse view as the search does. Taken again with the search's own evaluation in both views, the point's weighted violation is 5.90, and its peaking is at most 1.73 dB, at ss_cold without the junctions, just over the 1.7 dB margin. The bandwidth misses its 5.3 GHz margin at tt_hot and the ss corners, with 4.30 GHz at ss_hot the least, Z_T misses at ff_cold with 45.69 dBohm, and gm2 spreads 1.62 to 1. M3 shrinks to 64 fingers of 0.25 um (322.6 um) and R3 to 1.54 um (study/attempt3/sizes.txt).

Those sizes were laid out, extracted and run through ``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` in a separate work tree, and then through ``make wells`` on the same extracted netlist. They are a trial and not the committed sizes. DRC and LVS passed, and the cell is 1066.7 um2. Each cell gives the figure without / with the junctions:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
   * - tt
     - 47.10
     - 5.92 / 5.55
     - 1.52 / 0.66
     - 51.1
   * - tt_cold
     - 46.88
     - 5.95 / 5.58
     - 1.51 / 0.86
     - 53.6
   * - tt_hot
     - 47.64
     - 5.63 / 5.25
     - 1.28 / 0.47
     - 52.3
   * - ss
     - 48.07
     - 4.80 / 4.54
     - 1.75 / 1.26
     - 69.4
   * - ss_cold
     - 47.88
     - 4.72 / 4.47
     - 2.16 / 1.75
     - 75.4
   * - ss_hot
     - 48.49
     - 4.70 / 4.43
     - 1.49 / 0.92
     - 67.9
   * - ff
     - 46.65
     - 6.93 / 6.35
     - 1.06 / 0.25
     - 40.6
   * - ff_cold
     - 46.34
     - 7.13 / 6.55
     - 1.12 / 0.40
     - 40.8
   * - ff_hot
     - 47.29
     - 6.36 / 5.76
     - 0.75 / 0.09
     - 43.9
   * - tt, 30 samples
     - 46.96 to 47.29
     - 5.79 to 6.00 (signoff)
     - 1.26 to 1.75 (signoff)
     - 49.4 to 52.4

In signoff's view the trial misses only bw at the three ss corners (4.70 to 4.80 GHz) and the peaking at ss_cold by 0.16 dB, and every tt sample meets the peaking. The tool predicted 1.73 dB there without the junctions, 0.43 dB under signoff, where at attempt 2's sizes it lay 0.66 dB over (4.14 against 3.48 dB at tt), so its error in the peaking is larger than the margin that the search holds. With the junctions it meets the peaking everywhere and misses bw at the ss corners by more (4.43 to 4.54 GHz). The supply current is at most 2.26 mA, the noise at most 23.4 pA/rtHz and the step's overshoot at most 24.7 %, so step_overshoot holds as well. Against attempt 2's sizes it gives up 0.13 GHz at ss_hot in signoff's view for 1.3 dB less peaking, and the two views now lie within 0.9 dB of each other. It stayed a trial, because its peaking still missed at ss_cold.

At the trial's sizes the fitted wiring gives 117.6 fF, where the fresh extraction gives 108.2 fF (``make wiring`` in that work tree). The largest differences are out to s3, 41.0 fF fitted against 31.7 fF extracted, where this layout gives 0.495 fF a finger of M3 against the fit's 0.640 fF, and g3 to out and g3 to s3, each about 3.8 fF under the extraction. A third layout in the fit, or a part per finger that follows M3's gate length, would narrow it.

The wiring does not explain the tool's error in the peaking. With the trial's own extracted wiring in place of the fit (``study/levers.tcl`` on the same point with build/wiring/wiring.txt of that work tree), the tool gives the bandwidth within 2 % of signoff in both views (4.64 against 4.72 GHz at ss_cold without the junctions, 4.40 against 4.47 GHz with them), but the peaking stays low by about 0.5 dB (1.65 against 2.16 dB at ss_cold, 1.39 against 1.52 dB at tt, 0.28 against 0.66 dB at tt with the junctions). Z_in comes out 9 % low at tt (46.7 against 51.1 ohm) and Z_T 0.65 dB low at ff_cold. These errors lie in the devices' small-signal values, where the tables' reference fingers differ from the drawn ones (``diopter:tables:geometry``), and the fitted wiring moves the prediction by only 0.1 GHz and 0.1 to 0.2 dB against them. For 64 fingers of 0.25 um the out to s3 wiring per finger falls to 0.495 fF, against 0.618 fF at 0.18 um and 0.640 fF at 0.17 um, roughly as one over the gate length plus 0.14 um, which is the spacing of the drain and source straps. The fit was left on finger counts, because the sizes below keep M3's fingers and gate length close to the trial's.

The frontier
~~~~~~~~~~~~

The same search was run with the Z_T rows raised to 46.5 and 47.0 dBohm in a copy of the limits file (``build/frontier/limits_46.5.toml`` and ``limits_47.0.toml``, ``tclsh bin/diopter optimise build/frontier/limits_46.5.toml build/tables design/tia/wiring_fit.txt design/tia/starts.txt build/frontier/46.5/optimum.txt build/frontier/46.5 1 2 600 2`` and the same for 47.0), each on two cores beside the first. The figures are the tool's predictions in the worse of the two views at each search's best point, with idd held at 2.4 mA, and the weighted violation is the search's own evaluation of that point:

.. list-table::
   :header-rows: 1

   * - Z_T target (dBohm)
     - Z_T least (dBohm)
     - BW least (GHz)
     - Peaking worst (dB)
     - idd greatest (mA)
     - Weighted violation
   * - 46.0
     - 45.69
     - 4.30
     - 1.73
     - 2.401
     - 5.90
   * - 46.5
     - 46.22
     - 4.18
     - 1.70
     - 2.401
     - 6.35
   * - 47.0
     - 46.66
     - 4.20
     - 1.71
     - 2.400
     - 6.76

No search reached its Z_T target, and each spent the whole 2.4 mA at ff_cold. The least bandwidth stays at 4.2 to 4.3 GHz whatever Z_T is asked, once the peaking is held at 1.7 dB in both views. With 600 evaluations a search this frontier is coarse. The product that it shows at the ss corners, 1.01 to 1.19 THzohm, is no better than attempt 2's 1.10 THzohm at ss_hot in the same view. The two runs took 3799 and 3830 s.


Searches with a tighter peaking margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first search's trial showed the tool's peaking 0.43 dB under signoff's at ss_cold, more than the 0.3 dB between the search's margin and the row. Two more searches therefore held the peaking at 1.5 dB and at 1.3 dB, each in a work tree whose optimise.tcl carried that margin. Both started from design/tia/starts.txt, to which the first search's point was added as a fifth row (attempt3_first), and from one drawn start, with 600 evaluations a search and two rounds (``tclsh bin/diopter optimise signoff/tia.limits.toml build/tables design/tia/wiring_fit.txt design/tia/starts.txt build/p/optimum.txt build/p 1 1 600 2``). Each ran on three cores, took 2198 s (1.3 dB) and 2219 s (1.5 dB), and held at most 1.56 GB. Both ended infeasible. Each point was then laid out, extracted and run through ``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` and ``make wells`` in a work tree of its own. Each cell gives the worst over the nine corners without / with the junctions:

.. list-table::
   :header-rows: 1

   * - Peaking margin
     - Tool's violation
     - Cell (um2)
     - BW least (GHz)
     - Peaking worst (dB)
     - Z_T least (dBohm)
     - Overshoot worst (%)
   * - 1.7 dB (the first search)
     - 5.90
     - 1066.7
     - 4.70 / 4.43
     - 2.16 / 1.75
     - 46.34
     - 24.7
   * - 1.5 dB
     - 6.05
     - 1148.8
     - 4.68 / 4.38
     - 1.98 / 1.54
     - 46.33
     - 23.2
   * - 1.3 dB
     - 6.46
     - 1112.0
     - 4.71 / 4.41
     - 1.85 / 1.38
     - 46.29
     - 22.4

The tighter margin cost the tool's least bandwidth at most 0.05 GHz, and signoff's view of the 1.3 dB point lost none against the first search. From the first search's point the 1.3 dB search moved mostly M4's resistance (148.7 to 132.3 ohm), M3's gate length (0.25 to 0.22 um) and gm/ID (17.2 to 18.1 /V) and R3 (234 to 243 ohm), moves that the levers above show to cost little bandwidth. The 1.3 dB point meets the peaking in both views with 0.15 dB to spare, so it was adopted, and the search's peaking margin is now 1.3 dB. The same search, run again on the committed files with the command that ``make optimise SEARCH_STARTS=1 EVALUATIONS=600 ROUNDS=2`` gives (on four cores, 2410 s), wrote exactly the same point and the same search logs, and design/tia/optimum.txt is that run's file.

The adopted sizes
~~~~~~~~~~~~~~~~~

design/tia/optimum.txt, design/tia/point.txt and design/tia/sizes.txt hold the 1.3 dB search's point:

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
   * - M1
     - nmos
     - 4.54
     - 0.13
     - 1
   * - M2
     - nmos
     - 25.10
     - 0.15
     - 5
   * - M3
     - pmos
     - 348.60
     - 0.22
     - 70
   * - M4
     - pmos
     - 44.55
     - 0.13
     - 9
   * - M5
     - nmos
     - 43.56
     - 0.25
     - 9
   * - M6
     - pmos
     - 6.91
     - 0.13
     - 1
   * - M7
     - nmos
     - 3.61
     - 0.13
     - 1
   * - M8
     - pmos
     - 16.80
     - 0.33
     - 3
   * - R3
     - rppd
     - 2.00
     - 1.61
     - 1

The branch current is 372 uA at tt on the schematic, A1's 497 uA and A2's 993 uA (``make bias``). The trial sign-off of these sizes, with ``make wells`` on the same extracted netlist, gave these figures. Each bandwidth and peaking cell gives the figure without / with the junctions, and the other figures do not depend on them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - Noise (pA/rtHz)
     - IDD (mA)
   * - tt
     - 47.01
     - 5.91 / 5.52
     - 1.42 / 0.38
     - 50.5
     - 22.69
     - 1.784
   * - tt_cold
     - 46.80
     - 5.94 / 5.54
     - 1.35 / 0.56
     - 53.0
     - 20.72
     - 1.788
   * - tt_hot
     - 47.55
     - 5.63 / 5.21
     - 1.16 / 0.23
     - 51.7
     - 23.68
     - 1.803
   * - ss
     - 47.94
     - 4.81 / 4.52
     - 1.54 / 0.95
     - 68.7
     - 21.89
     - 1.435
   * - ss_cold
     - 47.76
     - 4.73 / 4.45
     - 1.85 / 1.38
     - 74.7
     - 20.06
     - 1.445
   * - ss_hot
     - 48.36
     - 4.71 / 4.41
     - 1.33 / 0.66
     - 67.1
     - 23.15
     - 1.452
   * - ff
     - 46.60
     - 6.90 / 6.27
     - 0.89 / 0.05
     - 40.2
     - 23.13
     - 2.253
   * - ff_cold
     - 46.29
     - 7.10 / 6.47
     - 0.91 / 0.14
     - 40.4
     - 21.46
     - 2.259
   * - ff_hot
     - 47.24
     - 6.34 / 5.67
     - 0.59 / 0.00
     - 43.4
     - 23.55
     - 2.260
   * - tt, 30 samples
     - 46.92 to 47.13
     - 5.82 to 6.02 (signoff)
     - 1.14 to 1.60 (signoff)
     - 49.2 to 52.1
     - 22.36 to 23.04
     - 1.761 to 1.807
   * - limit
     - at least 46
     - at least 5
     - at most 2
     - at most 120
     - at most 35
     - at most 2.5

Every binding row but bw holds at the nine corners and over the 30 samples. bw misses at ss, ss_cold and ss_hot in both views, with 4.71 GHz at ss_hot the least in signoff's view and 4.41 GHz with the junctions. The supply current at ff_cold is 2.259 mA after extraction and 2.389 mA on the schematic, and the greatest after extraction is 2.260 mA at ff_hot. The startup bench finds one DC state at every corner, with its error at most 4.4e-08 mV after the 10 ns ramp and 0.033 mV after the other ramps. Of the stretch rows, step_overshoot now holds (13.2 to 22.4 %) and eye10 holds (1.81 mV at ss_cold least), while bw_tt misses with 5.91 GHz. Against attempt 2's sizes, signoff's view gives up 0.12 GHz at ss_hot for 1.63 dB less peaking, and the two views of the peaking lie within 1.1 dB of each other, where they differed by up to 2 dB.

Outside the specification's corners, which leave the resistors typical, the kit's resistor corners move the adopted sizes as R3 and the wiring's resistance suggest (``make wells RES=bcs`` and ``make wells RES=wcs`` in the trial's work tree). With res_bcs Z_T falls to 45.82 dBohm at ff_cold, under the zt row's 46 dBohm, so this case misses zt and is listed on signoff/pending as diopter:crossing:zt_res_bcs. With res_bcs the peaking also rises to 1.92 dB at ss_cold without the junctions, and with res_wcs the bandwidth falls to 4.65 GHz at ss_hot without the junctions and 4.33 GHz with them. The corner-crossing study takes the resistor corners further out in supply and temperature (Outside the specification's corners, below).

The tool's own figures for the point (``tclsh study/levers.tcl design/tia/optimum.txt design/tia/wiring_fit.txt build/tables``) lie under signoff's as before. It gives 4.55 / 4.29 GHz at ss_hot against 4.71 / 4.41 GHz, a peaking of 1.43 / 0.98 dB at ss_cold against 1.85 / 1.38 dB, and 45.64 dBohm at ff_cold against 46.29 dBohm. At tt its peaking is 1.48 dB against 1.42 dB.

M3's well is 42.9 by 6.4 um, which is 49 fF at its voltage at tt, and M4's 5.5 by 6.4 um, 15 fF. The cell is 1112.0 um2. The fitted wiring gives 123.3 fF for these sizes, and a fresh extraction of their layout gives 115.5 fF (``make wiring`` in the trial's work tree). Every pair that differs by more than 1 fF:

.. list-table::
   :header-rows: 1

   * - Pair
     - Fit (fF)
     - Extracted (fF)
   * - out, s3
     - 44.81
     - 37.49
   * - g3, s3
     - 13.46
     - 15.97
   * - g3, out
     - 10.29
     - 14.04
   * - n2, n3
     - 4.48
     - 3.27
   * - n2, vss
     - 10.36
     - 9.15
   * - n3, vss
     - 6.52
     - 5.13
   * - vdd, vss
     - 3.02
     - 2.00

out to s3 comes to 0.536 fF a finger of M3 at 0.22 um, between the 0.495 fF at 0.25 um and the fit's 0.640 fF, as the strap spacing above suggests. The pairs on g3 come out higher than the fit. M4 has nine fingers here against four and five in the fitted layouts, while the fit's parts per finger on g3 come mostly from M3's growth, which may explain it.

Record of the three attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bw has had three attempts, each with its sizes, its sign-off run and its least bandwidth over the nine corners. The records below are what the locked specification's out_of_reach entry for the row needs, and the lock has now taken them: the locked bw row's out_of_reach names the three record files, while signoff/pending still carries the row as attempt 3 of 3.

The three records stand in doc/attempts, one file per attempt (tia-bw-1.rst, tia-bw-2.rst and tia-bw-3.rst), each with its sizes, its run and its figures.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - Run
     - BW least (GHz)
     - What else missed
   * - 1
     - the optimiser's sizes without R3 (acc6ebf)
     - ``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` at acc6ebf (After extraction without R3)
     - 4.06 at ss_hot
     - peaking 2.01 dB and zin 128.9 ohm at ss_cold, bw_mismatch 4.89 GHz
   * - 2
     - the optimiser's sizes with R3 (83aeca7)
     - the signoff run of ``.ci/run`` on a clean clone at 263c836 (Attempt 2, After extraction)
     - 4.83 at ss_hot, 4.47 with the junctions
     - peaking 3.48 dB at tt, peaking_mismatch 3.74 dB
   * - 3
     - the 1.3 dB search's sizes (this section)
     - the trial sign-off above, then the signoff run of ``.ci/run`` on the commit that adopts them
     - 4.71 at ss_hot, 4.41 with the junctions
     - none

The first attempt lacked spread, the second and third lack product at the ss corners. Z_T x BW at ss_hot is 1.23 THzohm in signoff's view of the adopted sizes (262 ohm times 4.71 GHz), and 5 GHz at that Z_T would need 1.31 THzohm. The levers and the frontier above show that the sizes cannot buy it without giving up Z_T at ff_cold, because every corner's R_in moves together. diopter-sizer architecture (Budgets and design risks) names the two ways out, a reference for the branch current so that the ss corners get the ff corners' gm, or a smaller input capacitance. The first is the bias trim of a later release (``diopter:release:bias-trim``). The second is the photodiode's.


Outside the specification's corners
-----------------------------------

The specification holds the TIA at its nine corners, all at 1.2 V with the resistors typical. ``make study-crossing`` runs the extracted cell further out, at every MOS corner that the kit offers for the sg13_lv devices (tt, ss, ff, sf and fs) with rppd at res_bcs and at res_wcs, at 1.14 and 1.26 V and at -40 and 125 C. That is 40 cases, and the full cross is run. study/crossing.toml includes signoff/tia.toml and adds a [[corner]] for each case, named after its process, resistor corner, supply and temperature (ss_wcs_1v14_m40 is ss with res_wcs at 1.14 V and -40 C). study/crossing.tcl runs signoff's own op, ac, noise and startup benches over the 40 cases in one ``signoff sim study/crossing.toml op ac noise startup --corner ... --samples 0 -j 4``, reads the run's spec/values.csv and writes each binding row's worst value to build/crossing/table.txt. The study compares each value with its row's limit only to list the cases outside, and it stops unless its worst value, its number of cases and its number of cases outside agree with the line that signoff prints for the row. The mismatch twins are left out by ``--samples 0``. The step and eye benches are not run, so the stretch rows step_overshoot and eye10 are not crossed, and neither are the model rows, whose bench is fitted at tt.

The figures below are from ``make study-crossing`` at commit 2dd6b57, which took 348 s on four cores (``taskset -c 0-3``, 347 s of it in signoff).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Cases outside
   * - zt
     - at least 46 dBohm
     - 44.94 dBohm
     - fs_bcs_1v26_m40
     - 5 of 40
   * - bw
     - at least 5 GHz
     - 3.782 GHz
     - ss_wcs_1v14_m40
     - 11 of 40
   * - peaking
     - at most 2 dB
     - 3.187 dB
     - fs_bcs_1v14_m40
     - 10 of 40
   * - zin
     - at most 120 ohm
     - 101.7 ohm
     - ss_wcs_1v14_m40
     - 0 of 40
   * - noise
     - at most 35 pA/rtHz
     - 25.71 pA/rtHz
     - fs_bcs_1v26_p125
     - 0 of 40
   * - idd
     - at most 2.5 mA
     - 2.627 mA
     - ff_bcs_1v26_m40
     - 4 of 40
   * - startup
     - at most 10 mV
     - 4.6e-08 mV
     - ss_wcs_1v26_m40
     - 0 of 40

The cases that fall past a limit are outside the specification, and none of them is a miss of its row, because the rows hold only at the nine corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Cases past its limit
   * - zt
     - tt_bcs_1v26_m40, ff_bcs_1v26_m40, fs_bcs_1v14_m40, fs_bcs_1v26_m40, fs_wcs_1v26_m40
   * - bw
     - tt_wcs_1v14_p125, ss_bcs_1v14_m40, ss_bcs_1v14_p125, ss_wcs_1v14_m40, ss_wcs_1v14_p125, ss_wcs_1v26_p125, sf_bcs_1v14_m40, sf_bcs_1v14_p125, sf_wcs_1v14_m40, sf_wcs_1v14_p125, sf_wcs_1v26_p125
   * - peaking
     - ss_bcs_1v14_m40, ss_bcs_1v26_m40, ss_wcs_1v14_m40, fs_bcs_1v14_m40, fs_bcs_1v14_p125, fs_bcs_1v26_m40, fs_bcs_1v26_p125, fs_wcs_1v14_m40, fs_wcs_1v14_p125, fs_wcs_1v26_m40
   * - idd
     - ff_bcs_1v26_m40, ff_bcs_1v26_p125, ff_wcs_1v26_m40, ff_wcs_1v26_p125

The bandwidth, which already misses at the specification's ss corners (4.71 GHz at ss_hot), drops under 5 GHz at every ss and sf case at 1.14 V, at ss and sf at 1.26 V where res_wcs meets 125 C, and at tt_wcs_1v14_p125. Z_T falls under 46 dBohm at -40 C, mostly with res_bcs, which lowers R3 and with it the output's resistance. fs (fast NMOS, slow PMOS) carries the most peaking, over 2 dB in seven of its eight cases, and we have not yet traced why. The supply current passes 2.5 mA at every ff case at 1.26 V, against a limit that is written for 1.2 V. Noise, zin and the start-up error hold in every case.

The least bandwidth was measured a second time by a run of that case alone, ``signoff sim study/crossing.toml ac --corner ss_wcs_1v14_m40 --samples 0 --out build/crossing/direct``, which gave 3.78175 GHz, exactly the table's figure, from a deck that loads res_wcs at -40 C and 1.14 V. The same MOS corner, supply and temperature with the resistors typical, run through the specification's own configuration (``signoff sim signoff/tia.toml ac --corner ss_cold --at vdd=1.14 --at temp=-40 --samples 0 --out build/crossing/direct_typ``), gives 3.819 GHz, so res_wcs costs about 0.04 GHz there.

Layout
------

layout/tia.tcl draws the cell in Magic from design/tia/sizes.txt with the kit's sg13_lv_nmos and sg13_lv_pmos generators, and every position follows from the sizes and from the generated devices' bounding boxes. The NMOS row sits above a vss tap rail, with the ``in`` bus on Metal1 between them, so M1's drains, M2's sources and M5's gates drop straight onto it. M1, M5 and M7 have shorted dummies at both ends. The n2, n3 and g3 lines run in a channel above the NMOS row, and the ``out`` strap on Metal2 runs at the top of the channel, under M3 and away from ``in`` and n2. The PMOS row hangs from the n-tap rails. M4 has its own n-well tied to ``out``, M3 its own tied to s3 by a tap of its own, and M6 and M8 share one on vdd, each well 1.8 um from the next (NW.b1). Routing uses Metal1 and Metal2 only and lands on every pad of the generators. R3 comes from the kit's rppd generator (w 2.00 um, L from the sizes, no bends) and lies above the taps, centred on the gap between M3's tap and the vdd tap, with each head tied to its tap by a Metal1 plate. Magic writes no EXTBlock for the resistor, so the script adds it as a mask hint 0.18 um around the poly (Rppd.d). The ports and the inner nets n2, n3, g3 and s3 are labelled on metal in the top cell. The script also writes the outline of each n-well with its net beside the GDS (build/gds/tia_wells.txt), because the extraction leaves their junctions out.

The adopted sizes give a cell of 1112.0 um2 with 115.5 fF of wiring, and M3's 70 fingers make a row 42.9 um long. Attempt 2's sizes gave 1415.2 um2, against 318.8 um2 without R3, because M3's 112 fingers made a row 62.5 um long. That row also brought 160.0 fF of wiring, against the 49.7 fF of the first layout with R3 that the search took. Most of it lies between M3's drain and source straps, 71.7 fF from ``out`` to s3 against 6.8 fF on the first layout, and 21.5 fF from g3 to s3. That search held the wiring fixed while it moved the sizes, so it did not see this growth. The search of attempt 3 scales the wiring with the finger counts (doc/optimise.rst, Wiring).

Because the optimiser picks the sizes, the script must draw any sizes clean. tests/cases/sizes_layout_*.txt holds ten sizings (the first cut, every width doubled, narrow and wide devices, odd finger counts, long dummies, long M2 devices, and two devices whose generated cells Magic would give one name). Each passes drc, lvs and pex under ``signoff run signoff/tia.toml --only drc,lvs,pex``, and 377 of 380 random sizings (finger widths of 0.3 to 19 um, up to 40 fingers, L up to 10 um) passed the same way. The script refuses the other three with a message, because the n-taps run only above the PMOS row and a PMOS finger longer than about 19.4 um would break the latch-up rule LU.a. Each generated device cell is renamed after its instance, because Magic names the cells by a hash of their parameters and two devices can share one. layout-3 and layout-4 draw the topology with R3 at L = 0.50 and 8.00 um, and both passed drc and lvs under signoff when they were written. layout-4a checks that the tool's model of a well's outline (doc/optimise.rst) is the one the script draws.

Sizes without R3
----------------

These were the committed sizes before R3 (commit 27728b0), and the runs below were made on them. ``make optimise`` (doc/optimise.rst) searched the TIA without R3 twice. The first run took its wiring from the first cut's extraction. The second took it from the extraction of the first run's layout (49.0 fF in all, design/tia/wiring.txt) and started from the first run's point as well as from the first cut, a start taken from the budgets of diopter-sizer architecture (Budgets and design risks) and five starts drawn with seed 1. Each run made 8 searches of 1500 evaluations, then 4 more from the better half, so 18000 evaluations in all. The second run took 29 min 17 s on the 8 cores of this machine and 9972 s of processor time, about 0.55 s an evaluation with the table loads included, and no process held more than 1.56 GB (``/usr/bin/time -v make optimise SEARCH_STARTS=5``). The first run took 36 min 8 s while other runs shared the machine. Held to two cores (``taskset -c 0,1 make optimise SEARCH_STARTS=5`` in a clean clone), the same run took 1 h 32 min 7 s and 10974 s of processor time, and it wrote exactly the committed point, sizes and point file, so the search repeats with its seed and starts. Before it, a shorter run on two cores (the three rows of design/tia/starts.txt and one drawn start, 300 evaluations each, one round) took 616 s and ended at a weighted violation of 6.09.

Neither run found a feasible point. The second run's best point has a weighted violation of 6.08, against 6.34 for the first run on the first cut's wiring, and the two points differ by under 2 % in every variable. design/tia/optimum.txt was therefore written as infeasible, and design/tia/point.txt and design/tia/sizes.txt held the sizes of its point:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Device
     - W (um)
     - L (um)
     - Fingers
   * - branch current (M1, M2, M3)
     - 224.6 uA
     - M1
     - 2.27
     - 0.13
     - 1
   * - M5 current
     - 526.4 uA
     - M2
     - 22.85
     - 0.13
     - 5
   * - M7 current
     - 1075.5 uA
     - M3
     - 54.34
     - 0.18
     - 11
   * - gm/ID of M1
     - 5.41 /V
     - M4
     - 20.16
     - 0.15
     - 4
   * - gm/ID of M2
     - 13.11 /V
     - M5
     - 39.36
     - 0.27
     - 8
   * - gm/ID of M3
     - 11.98 /V
     - M6
     - 7.26
     - 0.13
     - 1
   * - gm/ID of M5
     - 10.64 /V
     - M7
     - 3.77
     - 0.15
     - 1
   * - R4
     - 343.7 ohm
     - M8
     - 22.70
     - 0.41
     - 5

The search puts most of its current into A1 and A2 (M5 at 526 uA and M7 at 1.08 mA), because a large gm5 and a low R8 keep the n2 and n3 poles above the input pole. The supply current is 1.80 mA at tt on the schematic, against 0.79 mA for the hand-sized cut. The objective counts the current only once every constraint holds, so at an infeasible point the current is not minimised.

The optimiser's own prediction at that point, with the wiring and with PSP's noise at the point (``make optimise``, second run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - Noise (pA/rtHz)
     - IDD (mA)
     - gm2 (mS)
     - gm3 (mS)
     - Z_T x BW (THzohm)
   * - tt
     - 47.60
     - 5.14
     - 1.31
     - 80.0
     - 19.5
     - 1.827
     - 2.94
     - 2.69
     - 1.233
   * - tt_cold
     - 47.27
     - 5.19
     - 1.47
     - 84.6
     - 18.4
     - 1.872
     - 2.86
     - 2.75
     - 1.199
   * - tt_hot
     - 48.01
     - 4.92
     - 0.94
     - 80.0
     - 20.7
     - 1.789
     - 3.06
     - 2.72
     - 1.236
   * - ss
     - 49.34
     - 4.26
     - 1.99
     - 111.0
     - 19.6
     - 1.477
     - 2.50
     - 2.27
     - 1.248
   * - ss_cold
     - 48.93
     - 4.32
     - 2.71
     - 120.2
     - 18.6
     - 1.522
     - 2.47
     - 2.38
     - 1.208
   * - ss_hot
     - 49.65
     - 4.14
     - 1.32
     - 106.4
     - 20.9
     - 1.446
     - 2.61
     - 2.29
     - 1.258
   * - ff
     - 46.01
     - 6.18
     - 0.92
     - 60.4
     - 20.0
     - 2.290
     - 3.70
     - 3.34
     - 1.236
   * - ff_cold
     - 45.56
     - 6.39
     - 1.05
     - 61.2
     - 19.0
     - 2.347
     - 3.63
     - 3.42
     - 1.212
   * - ff_hot
     - 46.62
     - 5.70
     - 0.53
     - 63.6
     - 20.9
     - 2.235
     - 3.72
     - 3.29
     - 1.221

On the schematic the prediction check's ngspice runs (``make check-predict``) and ``make bias`` give these figures, with the VDS - VDSsat of each saturated device:

.. list-table::
   :header-rows: 1

   * - Corner
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - Noise (pA/rtHz)
     - IDD (mA)
     - M1 (mV)
     - M2 (mV)
     - M3 (mV)
     - M5 (mV)
     - M7 (mV)
   * - tt
     - 47.94
     - 5.61
     - 0.95
     - 83.3
     - 19.03
     - 1.796
     - 141
     - 70
     - 348
     - 870
     - 367
   * - tt_cold
     - 47.62
     - 5.67
     - 1.11
     - 88.2
     - 17.94
     - 1.840
     - 173
     - 60
     - 385
     - 928
     - 366
   * - tt_hot
     - 48.33
     - 5.36
     - 0.64
     - 82.9
     - 20.04
     - 1.757
     - 87
     - 81
     - 299
     - 800
     - 381
   * - ss
     - 49.70
     - 4.66
     - 1.61
     - 115.8
     - 18.68
     - 1.450
     - 188
     - 41
     - 393
     - 941
     - 407
   * - ss_cold
     - 49.29
     - 4.75
     - 2.36
     - 125.4
     - 17.79
     - 1.492
     - 215
     - 28
     - 432
     - 998
     - 413
   * - ss_hot
     - 50.00
     - 4.51
     - 0.96
     - 110.6
     - 19.72
     - 1.418
     - 138
     - 54
     - 344
     - 872
     - 415
   * - ff
     - 46.32
     - 6.75
     - 0.64
     - 62.6
     - 19.78
     - 2.253
     - 89
     - 93
     - 306
     - 805
     - 342
   * - ff_cold
     - 45.88
     - 6.96
     - 0.75
     - 63.6
     - 18.73
     - 2.308
     - 122
     - 83
     - 344
     - 862
     - 337
   * - ff_hot
     - 46.90
     - 6.21
     - 0.32
     - 65.7
     - 20.54
     - 2.198
     - 35
     - 104
     - 256
     - 735
     - 360

gm2 spreads 1.49 to 1 (3.64 mS at ff_hot to 2.45 mS at ss_cold) and gm3 1.51 to 1 (3.38 mS at ff_cold to 2.24 mS at ss), both at the budget's edge. The branch current itself spreads 2.23 to 1 and M5's current 3.31 to 1. M2 has less than 50 mV of headroom at ss and ss_cold, and M1 at ff_hot. The prediction lies 0.3 to 0.4 dB under ngspice in Z_T and within 0.5 % in bandwidth, and every node within 19.4 mV.

After extraction without R3
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` on the regenerated layout passes drc, lvs and pex. The cell is 318.8 um2 and carries 48.7 fF of wiring, against the 49.0 fF that the search took. Every row after extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - zin (ohm)
     - noise (pA/rtHz)
     - idd (mA)
     - startup (mV)
   * - tt
     - 48.22
     - 5.07
     - 0.99
     - 87.3
     - 18.87
     - 1.747
     - 3.6e-07
   * - tt_cold
     - 47.89
     - 5.13
     - 1.10
     - 92.2
     - 17.76
     - 1.788
     - 3.6e-07
   * - tt_hot
     - 48.59
     - 4.85
     - 0.71
     - 86.9
     - 20.05
     - 1.712
     - 3.6e-07
   * - ss
     - 49.92
     - 4.19
     - 1.43
     - 119.5
     - 19.06
     - 1.418
     - 3.5e-07
   * - ss_cold
     - 49.52
     - 4.27
     - 2.01
     - 128.9
     - 18.13
     - 1.458
     - 3.6e-07
   * - ss_hot
     - 50.21
     - 4.06
     - 0.91
     - 114.4
     - 20.28
     - 1.388
     - 3.6e-07
   * - ff
     - 46.65
     - 6.13
     - 0.75
     - 66.6
     - 19.31
     - 2.178
     - 3.7e-07
   * - ff_cold
     - 46.22
     - 6.33
     - 0.85
     - 67.6
     - 18.22
     - 2.227
     - 3.6e-07
   * - ff_hot
     - 47.21
     - 5.68
     - 0.45
     - 69.7
     - 20.27
     - 2.128
     - 3.6e-07
   * - tt, 30 samples
     - 47.79 to 48.48
     - 4.89 to 5.38
     - 0.79 to 1.41
     - 81.8 to 90.2
     - 18.62 to 19.22
     - 1.725 to 1.763
     - not run
   * - limit
     - at least 46
     - at least 5
     - at most 2
     - at most 120
     - at most 35
     - at most 2.5
     - at most 10

The zt row now holds at every corner, with its least value 46.22 dBohm at ff_cold, where the first cut gave 45.16 dBohm. The noise, idd and startup rows hold as before. Four rows miss, each as attempt 1 of 3:

- bw, 4.06 GHz at ss_hot (at least 5), and under 5 GHz at tt_hot, ss and ss_cold as well;
- bw_mismatch, 4.89 GHz at tt sample 28, with 4 of the 30 samples under 5 GHz, because tt itself sits at 5.07 GHz and the search holds no margin for mismatch;
- peaking, 2.01 dB at ss_cold (at most 2);
- zin, 128.9 ohm at ss_cold (at most 120).

The binding constraint is the spread of Z_T against a nearly fixed Z_T x BW product. The product stays between 1.20 and 1.26 THzohm at every corner in the search's prediction (1.27 to 1.32 after extraction), while Z_T spreads 1.58 to 1 after extraction (46.22 dBohm at ff_cold to 50.21 dBohm at ss_hot). With Z_T of at least 200 ohm at the low corner, the high corner then has Z_T near 324 ohm and so a bandwidth near 4 GHz. The spread follows gm2, gm3 and A1's gain. gm2 and gm3 already sit at the 1.5 to 1 budget, and A1's gain falls at ss because M5 runs at 260 uA there against 862 uA at ff_hot, since V(in) + VGS2 and the drop across M6 must fit under 1.2 V. The headroom of M2 at ss_cold binds the other way, so the search cannot buy A1's gain with a larger VGS2 or a larger drop across M6. The low A1 gain at ss_cold is also what leaves zin and the peaking just over their limits there. This agrees with diopter-sizer architecture (Budgets and design risks), which expects the topology to fall short by about 1.5 dB of Z_T spread and a reference for the branch current or a lower input capacitance to close it.

Outside the specification's supply the point moves as follows (``tclsh study/supply_edge.tcl``, schematic / extracted, with the headroom from the schematic). At ss_cold a lower supply takes the headroom of M2 down to 19 mV and the bandwidth down to 3.4 GHz, and at ff_hot a higher supply takes M1 down to 28 mV, so the point sits within about 25 mV of the headroom edge at both ends.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Z_T (dBohm)
     - BW (GHz)
     - Peaking (dB)
     - Z_in (ohm)
     - IDD (mA)
     - Least VDS - VDSsat
   * - ss_cold, 1.14 V
     - 51.05 / 51.23
     - 3.77 / 3.41
     - 2.45 / 2.07
     - 168.5 / 172.0
     - 1.248 / 1.222
     - 19 mV (M2)
   * - ss_cold, 1.26 V
     - 47.87 / 48.13
     - 5.74 / 5.13
     - 2.29 / 1.98
     - 97.7 / 101.0
     - 1.756 / 1.711
     - 38 mV (M2)
   * - ff_hot, 1.14 V
     - 47.75 / 48.03
     - 5.54 / 5.08
     - 0.25 / 0.36
     - 75.7 / 79.9
     - 1.913 / 1.856
     - 42 mV (M1)
   * - ff_hot, 1.26 V
     - 46.15 / 46.47
     - 6.88 / 6.27
     - 0.39 / 0.53
     - 57.7 / 61.6
     - 2.499 / 2.415
     - 28 mV (M1)

The hand-sized first cut
------------------------

Hand sizing
~~~~~~~~~~~

We chose these targets at tt, 27 C:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Reason
   * - Branch current (M1, M2, M3)
     - 300 uA
     - gm2 near 3.8 mS, so R_in stays under 100 ohm with A1 near 2.5
   * - V(in), the gate of M5
     - 0.47 V
     - M5 near gm/ID = 15, which leaves 0.11 V across M6
   * - VGS of M2
     - 0.62 V
     - puts n2 at 1.09 V with 0.47 V of body bias on M2
   * - VSG of M3
     - 0.55 V
     - R_out near 1/gm3 = 300 ohm and V(out) = 0.65 V
   * - M5 current
     - 250 uA
     - gm5 near 3.8 mS for the A1 pole
   * - M7 current
     - 200 uA
     - keeps R8 low, so the n3 pole stays high
   * - V(n3), the gate of M1
     - 0.90 V
     - M1 as a current sink (see Bias)
   * - M4
     - 20 um
     - a near short from g3 to out, so the active inductor adds little peaking

Each width is the target current divided by ID/W of a 10 um reference device at the target's VGS, VDS and VBS. ``tclsh study/hand_sizing.tcl`` runs those reference points, once in five 2 um fingers and once in two 5 um fingers, and prints:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - VGS (V)
     - VDS (V)
     - VBS (V)
     - Current (uA)
     - ID/W, 2 um fingers (uA/um)
     - gm/ID (1/V)
     - W (um)
     - ID/W, 5 um fingers (uA/um)
   * - M1
     - 0.50
     - 0.900
     - 0.470
     - 0
     - 300
     - 107.3
     - 2.8
     - 2.80
     - 114.3
   * - M2
     - 0.13
     - 0.620
     - 0.180
     - -0.470
     - 300
     - 10.11
     - 12.5
     - 29.69
     - 13.16
   * - M3
     - 0.13
     - 0.550
     - 0.550
     - 0
     - 300
     - 7.69
     - 11.2
     - 39.03
     - 7.73
   * - M5
     - 0.13
     - 0.470
     - 1.090
     - 0
     - 250
     - 5.80
     - 15.2
     - 43.09
     - 7.47
   * - M6
     - 0.13
     - 1.200
     - 0.110
     - 0
     - 250
     - 51.7
     - 1.1
     - 4.83
     - 50.5
   * - M7
     - 0.13
     - 1.090
     - 0.900
     - 0
     - 200
     - 311.8
     - 2.7
     - 0.64
     - 338.9
   * - M8
     - 0.50
     - 1.200
     - 0.300
     - 0
     - 200
     - 34.1
     - 1.3
     - 5.86
     - 32.6

The widths were computed from the 2 um reference and rounded to fingers near 2 um. With them the loop settled at 274 uA rather than 300 uA, because the loop is very sensitive to V(n3), so we trimmed M8 to 5.28 um. The targets themselves were picked after sweeping V(in), VGS2, the M5 current, the branch current, V(n3), VSG3, the M7 current and M4's width over a few values each at tt with ngspice. Those sweeps were exploratory and are not kept in the repository.

After the first extraction we redrew M2, M3, M4 and M5 in fingers near 5 um with the same total widths, because the stripes between narrow fingers added several femtofarads to n2 and in. This raised the extracted bandwidth at tt from 4.67 GHz to 5.10 GHz. Narrowing M4 from 20 um to 15 um then traded peaking for bandwidth (5.32 GHz at tt). Note that the wider fingers carry 30 % more current per width in M2 and M5 (last column), which the widths were not recomputed for. The branch current at tt is therefore 319 uA and M5's current 299 uA, rather than the targets. design/tia/sizes.txt holds the result:

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
   * - M1
     - nmos
     - 2.80
     - 0.50
     - 2
   * - M2
     - nmos
     - 30.00
     - 0.13
     - 6
   * - M3
     - pmos
     - 40.00
     - 0.13
     - 8
   * - M4
     - pmos
     - 15.00
     - 0.13
     - 3
   * - M5
     - nmos
     - 45.00
     - 0.13
     - 9
   * - M6
     - pmos
     - 4.80
     - 0.13
     - 2
   * - M7
     - nmos
     - 0.64
     - 0.13
     - 1
   * - M8
     - pmos
     - 5.28
     - 0.50
     - 3

Operating point over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make bias`` runs the schematic's operating point at the nine corners with the tool's own decks and reads the device currents from probes. That is allowed there, because it runs on the schematic, and the op bench of the sign-off has no probes.

.. list-table::
   :header-rows: 1

   * - Corner
     - IDD (mA)
     - V(in)
     - V(n2)
     - V(n3)
     - V(out)
     - I1 = I2 = I3 (uA)
     - I5 (uA)
     - I7 (uA)
     - gm2 (mS)
     - gm3 (mS)
   * - tt
     - 0.785
     - 0.463
     - 1.064
     - 0.931
     - 0.647
     - 318.9
     - 298.6
     - 167.7
     - 4.03
     - 3.51
   * - tt_cold
     - 0.763
     - 0.472
     - 1.115
     - 0.920
     - 0.614
     - 361.7
     - 206.0
     - 195.2
     - 4.44
     - 4.10
   * - tt_hot
     - 0.817
     - 0.446
     - 0.995
     - 0.963
     - 0.694
     - 280.5
     - 402.4
     - 134.6
     - 3.44
     - 2.95
   * - ss
     - 0.565
     - 0.477
     - 1.128
     - 0.932
     - 0.594
     - 266.2
     - 142.4
     - 156.4
     - 3.46
     - 3.15
   * - ss_cold
     - 0.548
     - 0.477
     - 1.169
     - 0.931
     - 0.563
     - 302.2
     - 66.9
     - 179.1
     - 3.57
     - 3.70
   * - ss_hot
     - 0.601
     - 0.464
     - 1.067
     - 0.956
     - 0.637
     - 238.1
     - 234.7
     - 128.3
     - 3.11
     - 2.66
   * - ff
     - 1.073
     - 0.451
     - 1.001
     - 0.938
     - 0.697
     - 376.3
     - 518.5
     - 178.1
     - 4.57
     - 3.93
   * - ff_cold
     - 1.054
     - 0.464
     - 1.058
     - 0.921
     - 0.661
     - 432.1
     - 412.2
     - 210.0
     - 5.19
     - 4.60
   * - ff_hot
     - 1.096
     - 0.432
     - 0.927
     - 0.975
     - 0.748
     - 321.8
     - 634.1
     - 140.5
     - 3.78
     - 3.26

All node voltages are in volts. V(g3) equals V(out) at every corner, because M4 carries no DC current.

The spread of M2's and M3's current is 1.81 to 1, from 238 uA at ss_hot to 432 uA at ff_cold. gm2 spreads 1.67 to 1 and gm3 1.73 to 1 between the same two corners. This is over the budget of 1.5 to 1 and stands on the pending list. The extremes are no longer ss_cold and ff_hot. M1 is driven above its zero-temperature-coefficient point, so the branch current falls with temperature, while A1's current still rises with it. M5's current spreads 9.5 to 1, from 67 uA at ss_cold to 634 uA at ff_hot.

``make bias`` also lists every saturated device with less than 50 mV between VDS and VDSsat. M1 misses at eight corners (down to -173 mV at ff_hot, where it is in triode) and M2 at six (down to -75 mV at ss_cold). With V(out) - V(in) near 0.18 V at tt, M2 has no more room in this topology at 1.2 V. These misses are a known cost of the first cut and stand on the pending list.

Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/tia.toml BENCH --schematic`` for the benches op, ac, noise and startup gives these figures at the nine corners. The mismatch rows hold over 30 samples at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - zin (ohm)
     - noise (pA/rtHz)
     - idd (mA)
     - startup (mV)
   * - tt
     - 47.33
     - 6.22
     - 1.79
     - 73.8
     - 19.71
     - 0.785
     - 2.7e-08
   * - tt_cold
     - 45.93
     - 6.59
     - 2.74
     - 81.9
     - 21.37
     - 0.763
     - 1.7e-09
   * - tt_hot
     - 48.96
     - 5.35
     - 0.80
     - 73.2
     - 18.21
     - 0.817
     - 2.2e-08
   * - ss
     - 48.35
     - 5.15
     - 3.40
     - 112.1
     - 21.46
     - 0.565
     - 4.2e-10
   * - ss_cold
     - 47.03
     - 4.77
     - 5.00
     - 146.7
     - 23.05
     - 0.548
     - 2.8e-08
   * - ss_hot
     - 49.90
     - 4.86
     - 1.57
     - 97.5
     - 19.63
     - 0.601
     - 4.7e-09
   * - ff
     - 46.38
     - 7.02
     - 1.05
     - 55.0
     - 18.58
     - 1.073
     - 3.3e-08
   * - ff_cold
     - 44.91
     - 7.82
     - 1.69
     - 56.6
     - 19.98
     - 1.054
     - 1.9e-08
   * - ff_hot
     - 48.16
     - 5.84
     - 0.41
     - 58.1
     - 17.26
     - 1.097
     - 2.8e-08
   * - tt, 30 samples
     - 46.93 to 47.78
     - 5.97 to 6.47
     - 1.66 to 2.03
     - 71.8 to 76.2
     - 19.16 to 20.38
     - 0.766 to 0.799
     - not run
   * - limit
     - at least 46
     - at least 5
     - at most 2
     - at most 120
     - at most 35
     - at most 2.5
     - at most 10

On the schematic the first cut misses zt at tt_cold and ff_cold, bw at ss_cold and ss_hot, peaking at tt_cold and the three ss corners, and zin at ss_cold. Every miss follows the bias. At ss_cold A1 is starved (67 uA in M5, with n2 31 mV below vdd), so A1's gain and its pole collapse. That raises R_in and lets the input node ring. At ff_cold the branch current is highest, so gm3 is largest and Z_T is lowest. The noise row has ample margin, because the capacitive term stays modest at these sizes.

The startup bench has since been shown to catch a latched copy of the TIA, and the committed sizes have one DC state at every corner (doc/benches.rst, Start-up).

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

In the whole sign-off run of ``make test`` on a clean clone (CI's command) the first cut's cell was 32 um by 9.4 um (301 um2), drc passed with no error in the kit's KLayout deck (density and antenna rules are not run by signoff on this cell), lvs matched 8 devices and 4 ports, and pex gave 45.2 fF of wiring capacitance. The same run judged every row on the extracted netlist with parasitics ("rc"):

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - zin (ohm)
     - noise (pA/rtHz)
     - idd (mA)
     - startup (mV)
   * - tt
     - 47.52
     - 5.32
     - 1.48
     - 75.8
     - 19.64
     - 0.770
     - 2.8e-07
   * - tt_cold
     - 46.15
     - 5.68
     - 2.08
     - 83.6
     - 21.27
     - 0.747
     - 2.9e-07
   * - tt_hot
     - 49.13
     - 4.62
     - 0.78
     - 75.6
     - 18.38
     - 0.802
     - 2.9e-07
   * - ss
     - 48.52
     - 4.44
     - 2.50
     - 113.7
     - 22.03
     - 0.556
     - 2.6e-07
   * - ss_cold
     - 47.21
     - 4.21
     - 3.75
     - 148.1
     - 23.81
     - 0.539
     - 3.1e-07
   * - ss_hot
     - 50.05
     - 4.13
     - 1.23
     - 99.6
     - 20.24
     - 0.592
     - 2.9e-07
   * - ff
     - 46.61
     - 6.10
     - 1.02
     - 57.3
     - 18.30
     - 1.047
     - 2.9e-07
   * - ff_cold
     - 45.16
     - 6.76
     - 1.46
     - 58.5
     - 19.53
     - 1.027
     - 3.0e-07
   * - ff_hot
     - 48.35
     - 5.15
     - 0.49
     - 60.7
     - 17.25
     - 1.071
     - 3.0e-07
   * - tt, 30 samples
     - 47.29 to 47.85
     - 5.14 to 5.45
     - 1.40 to 1.58
     - 74.2 to 78.0
     - 19.08 to 20.02
     - 0.759 to 0.781
     - not run
   * - limit
     - at least 46
     - at least 5
     - at most 2
     - at most 120
     - at most 35
     - at most 2.5
     - at most 10

After extraction the first cut misses zt at ff_cold, bw at tt_hot and the three ss corners, peaking at tt_cold, ss and ss_cold, and zin at ss_cold. Every tt row holds over the 30 mismatch samples. The stretch row bw_tt reads 5.32 GHz against its 7 GHz. The model rows fail because the model bench is not built. The verdict is SIGNOFF OPEN, with each failure on a row of signoff/pending.

Measurements checked a second way
---------------------------------

``make check-benches`` runs each bench at tt on the schematic and measures each figure a second way. The supply current is compared with the sum of the device currents, zin with the hand formula 1/(gm2 (1 + A1) + gm1 A1 A2) from the operating point and with the slope of a DC sweep, zt with the slope of a DC sweep (which must be positive), the bandwidth and the peaking with sine inputs in transient runs, the noise with a trapezoid integral of the written density, and the start-up error with separate decks. The noise is also compared with ngspice's own integrated total, which is finite on the schematic. At the optimiser's sizes the hand formula gives 81.9 ohm against 83.3 ohm from the bench (1.8 %), and every other figure agrees within 0.05 % or 0.006 dB (``make check-benches``). On the first cut the hand formula gave 71.0 ohm against 73.8 ohm (4 %).
