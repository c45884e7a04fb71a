Regulated-cascode TIA, first cut
================================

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

The sizes below were found by hand for this first cut. The tool will resize the TIA once its tables, relations and optimiser exist.

Bias
----

Nothing references the branch current. The loop through A1, A2 and M1 settles the input node where M1 sinks M2's current, so the current follows from the thresholds of every device in the loop. Our first attempts used short devices everywhere and M1 at about 0.65 V of gate drive. That gave a branch current that moved 12 to 20 times between ss_cold and ff_hot, and about 5 dB of low-frequency peaking at tt. The peaking came from the M1 path, which has two poles (n2 and n3) in its loop. Above the n3 pole M1 stops taking its share of the signal current, and Z_T steps up by the inverse of M2's share.

The first cut therefore runs M1 as a near-constant current sink. It is long (0.5 um) and driven hard (V(n3) near 0.9 V), so its current depends on V(n3) and M1 alone, and its small gm keeps M1's share of the signal small. M8 is long too, which steadies V(n3) over the corners. The cost is that M1 sits at the edge of saturation, because V(in) is only about 0.47 V. The variation now lands on A1 instead, whose current (M5) moves 16 to 1, since V(in) + VGS2 + the drop across M6 must fit under 1.2 V at every corner.

Hand sizing
-----------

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

Each width is the target current divided by ID/W of a 10 um reference device in 5 fingers at the target's VGS, VDS and VBS. ``tclsh study/hand_sizing.tcl`` runs those reference points and prints:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - VGS (V)
     - VDS (V)
     - VBS (V)
     - Current (uA)
     - ID/W (uA/um)
     - gm/ID (1/V)
     - W (um)
   * - M1
     - 0.50
     - 0.900
     - 0.470
     - 0
     - 300
     - 107.3
     - 2.8
     - 2.80
   * - M2
     - 0.13
     - 0.620
     - 0.180
     - -0.470
     - 300
     - 10.11
     - 12.5
     - 29.69
   * - M3
     - 0.13
     - 0.550
     - 0.550
     - 0
     - 300
     - 7.69
     - 11.2
     - 39.03
   * - M5
     - 0.13
     - 0.470
     - 1.090
     - 0
     - 250
     - 5.80
     - 15.2
     - 43.09
   * - M6
     - 0.13
     - 1.200
     - 0.110
     - 0
     - 250
     - 51.7
     - 1.1
     - 4.83
   * - M7
     - 0.13
     - 1.090
     - 0.900
     - 0
     - 200
     - 311.8
     - 2.7
     - 0.64
   * - M8
     - 0.50
     - 1.200
     - 0.300
     - 0
     - 200
     - 34.1
     - 1.3
     - 5.86

The widths were rounded to fingers near 2 um. With them the loop settled at 274 uA rather than 300 uA, because the loop is very sensitive to V(n3). We trimmed M8 to 5.28 um, which brings the branch back to 300 uA at tt. The targets themselves were picked after sweeping V(in), VGS2, the M5 current, the branch current, V(n3), VSG3, the M7 current and M4's width over a few values each at tt with ngspice. Those sweeps were exploratory and are not kept in the repository. design/tia/sizes.txt holds the result:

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
     - 15
   * - M3
     - pmos
     - 40.00
     - 0.13
     - 20
   * - M4
     - pmos
     - 20.00
     - 0.13
     - 10
   * - M5
     - nmos
     - 44.00
     - 0.13
     - 22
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
--------------------------------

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
     - 0.730
     - 0.469
     - 1.088
     - 0.907
     - 0.652
     - 300.4
     - 251.3
     - 178.6
     - 3.77
     - 3.39
   * - tt_cold
     - 0.706
     - 0.475
     - 1.136
     - 0.900
     - 0.618
     - 340.7
     - 159.2
     - 205.6
     - 4.15
     - 3.97
   * - tt_hot
     - 0.770
     - 0.454
     - 1.022
     - 0.939
     - 0.699
     - 267.5
     - 357.1
     - 145.4
     - 3.25
     - 2.88
   * - ss
     - 0.519
     - 0.479
     - 1.149
     - 0.912
     - 0.597
     - 251.0
     - 102.9
     - 164.7
     - 3.25
     - 3.05
   * - ss_cold
     - 0.512
     - 0.474
     - 1.183
     - 0.918
     - 0.565
     - 289.5
     - 36.9
     - 185.4
     - 3.43
     - 3.63
   * - ss_hot
     - 0.556
     - 0.471
     - 1.093
     - 0.934
     - 0.641
     - 225.4
     - 193.0
     - 137.3
     - 2.92
     - 2.59
   * - ff
     - 1.012
     - 0.459
     - 1.026
     - 0.914
     - 0.701
     - 358.2
     - 463.5
     - 190.6
     - 4.31
     - 3.82
   * - ff_cold
     - 0.986
     - 0.469
     - 1.080
     - 0.899
     - 0.665
     - 408.9
     - 354.3
     - 222.6
     - 4.87
     - 4.47
   * - ff_hot
     - 1.047
     - 0.442
     - 0.956
     - 0.951
     - 0.752
     - 310.9
     - 583.7
     - 152.6
     - 3.61
     - 3.19

All node voltages are in volts. V(g3) equals V(out) at every corner, because M4 carries no DC current.

The spread of M2's and M3's current is 1.81 to 1, from 225 uA at ss_hot to 409 uA at ff_cold. gm2 spreads 1.67 to 1 and gm3 1.73 to 1 between the same two corners. This is over the budget of 1.5 to 1 and stands on the pending list. The extremes are no longer ss_cold and ff_hot. M1 is driven above its zero-temperature-coefficient point, so the branch current falls with temperature, while A1's current still rises with it.

``make bias`` also lists every saturated device with less than 50 mV between VDS and VDSsat. M1 misses at eight corners (down to -146 mV at ff_hot, where it is in triode) and M2 at six (down to -69 mV at ss_cold). With V(out) - V(in) near 0.18 V at tt, M2 has no more room in this topology at 1.2 V. These misses are a known cost of the first cut and stand on the pending list.

Figures on the schematic
------------------------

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
     - 47.56
     - 5.44
     - 0.96
     - 86.7
     - 18.99
     - 0.730
     - 2.4e-08
   * - tt_cold
     - 46.20
     - 5.82
     - 1.50
     - 97.1
     - 20.56
     - 0.706
     - 1.1e-09
   * - tt_hot
     - 49.13
     - 4.72
     - 0.40
     - 84.6
     - 17.70
     - 0.770
     - 2.1e-08
   * - ss
     - 48.66
     - 4.61
     - 1.87
     - 135.7
     - 21.40
     - 0.519
     - 7.3e-09
   * - ss_cold
     - 47.44
     - 4.42
     - 3.55
     - 178.4
     - 23.36
     - 0.512
     - 8.2e-09
   * - ss_hot
     - 50.13
     - 4.23
     - 0.70
     - 115.7
     - 19.42
     - 0.556
     - 3.9e-09
   * - ff
     - 46.55
     - 6.20
     - 0.60
     - 63.6
     - 17.80
     - 1.012
     - 3.2e-08
   * - ff_cold
     - 45.12
     - 6.85
     - 0.97
     - 66.1
     - 18.98
     - 0.986
     - 2.3e-08
   * - ff_hot
     - 48.26
     - 5.24
     - 0.20
     - 66.1
     - 16.73
     - 1.047
     - 2.8e-08
   * - tt, 30 samples
     - 47.13 to 48.02
     - 5.26 to 5.65
     - 0.84 to 1.15
     - 83.8 to 89.2
     - 18.60 to 19.57
     - 0.715 to 0.742
     - not run
   * - limit
     - at least 46
     - at least 5
     - at most 2
     - at most 120
     - at most 35
     - at most 2.5
     - at most 10

On the schematic the first cut misses zt at ff_cold, bw at tt_hot and at the three ss corners, peaking at ss_cold and zin at ss and ss_cold. Every miss follows the bias. At ss_cold A1 is starved (37 uA in M5, with n2 17 mV below vdd), so A1's gain and its pole collapse. That raises R_in and lets the input node ring. At ff_cold the branch current is highest, so gm3 is largest and Z_T is lowest. The noise row has ample margin, because M5 carries at least 37 uA and the capacitive term is modest at these sizes.

We have not seen the startup bench catch the latched state. No sizing tried so far settles there, from a supply ramp or from a node set that starts it there, so the bench has only been shown to catch a measurement taken in the middle of the ramp.

Measurements checked a second way
---------------------------------

``make check-benches`` runs each bench at tt on the schematic and measures each figure a second way. The supply current is compared with the sum of the device currents, zin with the hand formula 1/(gm2 (1 + A1) + gm1 A1 A2) from the operating point and with the slope of a DC sweep, zt with the slope of a DC sweep (which must be positive), the bandwidth and the peaking with sine inputs in transient runs, the noise with a trapezoid integral of the written density, and the start-up error with separate decks. At the first cut the hand formula gives 84.2 ohm against 86.7 ohm from the bench, and every other figure agrees within 0.03 %.
