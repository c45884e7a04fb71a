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

@@OPTIMISER@@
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

``make check-benches`` runs each bench at tt on the schematic and measures each figure a second way. The supply current is compared with the sum of the device currents, zin with the hand formula 1/(gm2 (1 + A1) + gm1 A1 A2) from the operating point and with the slope of a DC sweep, zt with the slope of a DC sweep (which must be positive), the bandwidth and the peaking with sine inputs in transient runs, the noise with a trapezoid integral of the written density, and the start-up error with separate decks. The noise is also compared with ngspice's own integrated total, which is finite on the schematic. At the sizes above the hand formula gives 71.0 ohm against 73.8 ohm from the bench (4 %), and every other figure agrees within 0.01 % or 0.002 dB.
