Regulated-cascode TIA
=====================

The TIA takes the photodiode current at ``in`` and gives a single-ended voltage at ``out`` that rises with it. M2 is the common-gate input. A1 (M5 with the triode load M6) and A2 (M7 with the triode load M8) drive the gate of M1 from the input node, so M1 sinks exactly the current that M2 passes. A1 also drives M2's gate, and M3 with its gate resistor M4 loads the output. Every device is a thin-oxide sg13_lv device, and the cell holds no resistor, capacitor or inductor.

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

The sizes are the optimiser's (doc/optimise.rst). The hand-sized first cut that came before them is kept below, because its runs explain where the feasible region of this topology ends.

Bias
----

Nothing references the branch current. The loop through A1, A2 and M1 settles the input node where M1 sinks M2's current, so the current follows from the thresholds of every device in the loop. Our first attempts used short devices everywhere and M1 at about 0.65 V of gate drive. That gave a branch current that moved 12 to 20 times between ss_cold and ff_hot, and about 5 dB of low-frequency peaking at tt. The peaking came from the M1 path, which has two poles (n2 and n3) in its loop. Above the n3 pole M1 stops taking its share of the signal current, and Z_T steps up by the inverse of M2's share.

The first cut therefore runs M1 as a near-constant current sink. It is long (0.5 um) and driven hard (V(n3) near 0.9 V), so its current depends on V(n3) and M1 alone, and its small gm keeps M1's share of the signal small. M8 is long too, which steadies V(n3) over the corners. The cost is that M1 sits at the edge of saturation, because V(in) is only about 0.47 V. The variation now lands on A1 instead, whose current (M5) moves 9.5 to 1, since V(in) + VGS2 + the drop across M6 must fit under 1.2 V at every corner.

Sizes from the optimiser
------------------------

``make optimise`` (doc/optimise.rst) searched the TIA twice. The first run took its wiring from the first cut's extraction. The second took it from the extraction of the first run's layout (49.0 fF in all, design/tia/wiring.txt) and started from the first run's point as well as from the first cut, a start taken from the budgets of diopter-sizer architecture (Budgets and design risks) and five starts drawn with seed 1. Each run made 8 searches of 1500 evaluations, then 4 more from the better half, so 18000 evaluations in all. The second run took 29 min 17 s on the 8 cores of this machine and 9972 s of processor time, about 0.55 s an evaluation with the table loads included, and no process held more than 1.56 GB (``/usr/bin/time -v make optimise SEARCH_STARTS=5``). The first run took 36 min 8 s while other runs shared the machine. Held to two cores (``taskset -c 0,1 make optimise SEARCH_STARTS=5`` in a clean clone), the same run took 1 h 32 min 7 s and 10974 s of processor time, and it wrote exactly the committed point, sizes and point file, so the search repeats with its seed and starts. Before it, a shorter run on two cores (the three rows of design/tia/starts.txt and one drawn start, 300 evaluations each, one round) took 616 s and ended at a weighted violation of 6.09.

Neither run found a feasible point. The second run's best point has a weighted violation of 6.08, against 6.34 for the first run on the first cut's wiring, and the two points differ by under 2 % in every variable. design/tia/optimum.txt is therefore written as infeasible, and design/tia/point.txt and design/tia/sizes.txt are the sizes of its point:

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

After extraction
~~~~~~~~~~~~~~~~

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

Layout
------

layout/tia.tcl draws the cell in Magic from design/tia/sizes.txt with the kit's sg13_lv_nmos and sg13_lv_pmos generators, and every position follows from the sizes and from the generated devices' bounding boxes. The NMOS row sits above a vss tap rail, with the ``in`` bus on Metal1 between them, so M1's drains, M2's sources and M5's gates drop straight onto it. M1, M5 and M7 have shorted dummies at both ends. The n2, n3 and g3 lines run in a channel above the NMOS row, and the ``out`` strap on Metal2 runs at the top of the channel, under M3 and away from ``in`` and n2. The PMOS row hangs from a vdd tap rail, with M4 in its own n-well tied to ``out``. Routing uses Metal1 and Metal2 only and lands on every pad of the generators. The ports and the inner nets n2, n3 and g3 are labelled on metal in the top cell.

Because the optimiser picks the sizes, the script must draw any sizes clean. tests/cases/sizes_layout_*.txt holds ten sizings (the first cut, every width doubled, narrow and wide devices, odd finger counts, long dummies, long M2 devices, and two devices whose generated cells Magic would give one name). Each passes drc, lvs and pex under ``signoff run signoff/tia.toml --only drc,lvs,pex``, and 377 of 380 random sizings (finger widths of 0.3 to 19 um, up to 40 fingers, L up to 10 um) passed the same way. The script refuses the other three with a message, because the n-taps run only above the PMOS row and a PMOS finger longer than about 19.4 um would break the latch-up rule LU.a. Each generated device cell is renamed after its instance, because Magic names the cells by a hash of their parameters and two devices can share one.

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

We have not seen the startup bench catch the latched state. No sizing tried so far settles there, from a supply ramp or from a node set that starts it there, so the bench has only been shown to catch a measurement taken in the middle of the ramp.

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
