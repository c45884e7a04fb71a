Source-degenerated CTLE
=======================

The CTLE follows the TIA and lifts the chain's transimpedance from the TIA's 46 dBohm to the 50 dBohm of its own specification, without narrowing the chain or adding to its peaking. It is a common-source NMOS stage with a resistor load and an RC-degenerated source. Its gate is AC-coupled from the TIA's output and biased from a replica of its own input device, because the TIA's output level moves too much over the corners to set a current (diopter-sizer architecture, section The CTLE). This first cut was sized by hand. The tool's own description of the CTLE, its relations and its optimiser come with the issues that follow.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - the TIA's output, AC-coupled through CC
   * - out
     - output
     - single-ended voltage, falling as the photocurrent rises
   * - vdd
     - supply
     - 1.2 V, apart from the TIA's supply
   * - vss
     - ground
     - substrate and ground

M1 is the input device. RL is its load, and RS in parallel with CS degenerates its source, which sets the DC gain to about gm RL / (1 + gm RS) and puts a zero at 1 / (2 pi RS CS). M2 is one of M1's 2 um fingers with RB, seven times RS, in its source, so M1 carries about seven times M2's current. RREF feeds M2 from vdd. CC passes the signal to M1's gate, and RG1 and RG2 bring the gate to M2's gate voltage at DC.

.. list-table::
   :header-rows: 1

   * - Element
     - Type
     - Terminals
     - Size
     - Value at 27 C
   * - M1
     - sg13_lv_nmos
     - out g s vss
     - 14.00 / 0.13 um, 7 fingers
     - 1.01 mA, gm 6.33 mS at tt
   * - M2
     - sg13_lv_nmos
     - bias bias sb vss
     - 2.00 / 0.13 um, 1 finger
     - about 0.15 mA
   * - RL
     - rppd
     - vdd out
     - 2.00 by 3.75 um
     - about 520 ohm
   * - RS
     - rppd
     - s vss
     - 4.00 by 0.89 um
     - 75 ohm
   * - CS
     - cap_cmim
     - s vss
     - 14.14 by 14.14 um
     - 302 fF
   * - CC
     - cap_cmim
     - in g
     - 36.51 by 36.51 um
     - 2.0 pF
   * - RG1
     - rhigh
     - g gb
     - 0.50 by 15 um
     - about 44 kohm
   * - RG2
     - rhigh
     - gb bias
     - 0.50 by 250 um
     - about 0.74 Mohm
   * - RB
     - rppd
     - sb vss
     - 2.00 by 3.79 um
     - about 525 ohm
   * - RREF
     - rppd
     - vdd bias
     - 2.00 by 18.30 um
     - about 2.4 kohm

Every resistor's third terminal is on vss. design/ctle/sizes.txt holds the sizes, and ``diopter netlist design/ctle/sizes.txt cells/ctle.spice ctle`` writes the schematic from them (``make netlist``).

Bias and coupling
-----------------

The TIA's output sits at 0.656 V at ss_cold and 0.692 V at ff_hot (``signoff run signoff/ctle.toml``, op bench). A gate driven from it would carry a current set by that level against a threshold that moves the other way, which gave 34 to 182 uA over the corners in the study of the second architecture review. Here the gate follows M2 instead. RREF always forces current into the diode-connected M2, so the reference has no state at zero current and needs no start-up device. The CTLE then draws 1.03 mA at ss_cold to 1.30 mA at ff_hot, of which M2's branch is about an eighth. The ratio of M1's current to M2's is 6.71 to 6.81 over the corners rather than 7, because the two devices sit at different VDS (review of the chosen candidate).

CC and the resistance of RG1 and RG2 put the coupling corner near 0.1 MHz, so the 1 MHz transimpedance loses under 0.1 dB to it, and the longest run of the PRBS7 pattern (0.7 ns) droops by under 0.1 % (review of the chosen candidate, on the first sizes with CC at 1 pF and the same time constant). The network's time constant is 2.05 us at ss_cold, which is why the start-up bench judges the output 30 us after the ramp (Benches, section The CTLE's benches).

The kit's rhigh model puts half of a resistor's parasitic capacitance at each of its ends, about 12 fF for RG2 at 250 um. RG1 is a short resistor placed next to the gate, so that RG2's end sits behind 44 kohm and leaves the gate above a few hundred MHz. Below that, the capacitance joins the gate's divider with CC, and the CTLE's gain rises by the ratio of the two between 1 MHz and 1 GHz. With CC at 1 pF and RG2 at 500 um that shelf was 0.2 dB, most of the peaking margin at ss_cold (review of the chosen candidate, finding 2). Doubling CC and halving RG2 keeps the corner and cuts the shelf about four times, which took the chain's peaking at ss_cold from 1.96 to 1.81 dB on the TIA's extraction (``signoff run signoff/ctle.toml`` at ae61b4d and on the tree of 9597d1e). Note that CC's bottom plate is not in the schematic model, and it costs more at 2 pF than at 1 pF (Open items below).

Input study
-----------

The TIA's output sits at M3's VSG plus R3's drop below vdd, so its level follows the PMOS threshold over the corners: 0.651 V at ss_cold, 0.673 V at tt and 0.679 V at ff_hot on the TIA's schematic, and 0.656, 0.681 and 0.692 V at the same corners after extraction. diopter-sizer architecture (section The CTLE) names four ways to bias the CTLE's input, and this study runs each of them in the chain. The three DC-coupled ones (A, B and D) were hand-sized at tt for the same job as the first cut, about 5 dB of DC gain, a flat response to 5 GHz into 30 fF and at most 2.0 mA. C is the first cut itself. Only C passes both of the study's gates, so it is the CTLE's input.

Runs
~~~~

``make study-ctle-input`` builds the netlists, extracts the TIA's layout with ``signoff extract signoff/tia.toml`` (into build/extracted/tia.spice) and runs ``tclsh study/ctle_input.tcl build/study/ctle_input build/extracted/tia.spice``. Each run is one ngspice deck in a folder of its own. The chain in every deck is the one of the CTLE's benches: ``iin`` with an ac magnitude of 1 into ``in`` with 200 fF to ground, the TIA from ``in`` to ``mid`` on its own supply, a 0 V source from ``mid`` to the CTLE's input so that its current can be read, the candidate as subcircuit ``ctle`` on ``vdd_ctle``, and 30 fF at ``out``. Each candidate runs at the nine corners of the specification on the TIA's schematic (cells/tia.spice) and at ss_cold, tt and ff_hot on the extraction, which makes 48 runs. They ran four at a time in the tool's pool with one ngspice thread each.

The figures below come from that command at commit a3e9c4b, whose 48 runs took 9 s. The tables are written to build/study/ctle_input/A.txt to D.txt with the hand sizing in their header, and the ranking to build/study/ctle_input/ranking.txt.

Each run takes an operating point and an ac sweep from 1 MHz to 200 GHz at 200 points a decade. The table of a candidate has one row per corner and view.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ID, gm
     - M1's current and transconductance from its device probes (M1 is the common-source device in every candidate)
   * - Headroom
     - the least VDS - VDSsat over every device that must be saturated, with the device
   * - cin
     - the imaginary part of the CTLE's input current over its input voltage at 5 GHz, as capacitance, as the chain's ac bench takes it
   * - Hand
     - Cgs + Cgd (1 + \|A\|) of the device whose gate takes the input, with the overlaps, from the operating point, where A is that device's drain over its gate at 5 GHz
   * - Gain, Boost
     - v(out) over v(mid) at 1 MHz, and its value at 5 GHz over that
   * - zt, bw, Peaking
     - the chain's transimpedance at 1 MHz, its -3 dB frequency from that value, and its greatest rise over it
   * - idd
     - the CTLE's own supply current

A candidate is ranked only when cin is at most 30 fF and every saturated device keeps at least 50 mV of headroom in every row of its table. Otherwise it is reported with its first failing row and figure, taking the rows in the table's order and cin before headroom. The ranked candidates are ordered by the least chain bandwidth of their rows, a candidate whose peaking passes 2 dB in any row going behind every one that does not, and then by the greatest current. The rule reads the tables as written, so it ranks the printed figures. It lives in lib/diopter/ctleinput.tcl with its tests in tests/ctle_input.test, and a failed run or a figure that a run did not print stops the study with the run's folder named.

Ranking
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Candidate
     - Verdict
     - Worst cin (fF)
     - Least headroom (mV)
     - Least bw (GHz)
     - Worst peaking (dB)
     - Greatest idd (mA)
   * - C, coupled NMOS
     - ranked first
     - 28.78 at ff_cold
     - 220.0 (M1) at ff_hot
     - 5.26 at ss_hot, 4.64 at ss_cold extracted
     - 1.68 at ss_cold, 1.81 at ss_cold extracted
     - 1.295 at ff_hot
   * - A, PMOS input
     - not ranked, cin 197.22 fF at tt
     - 244.14 at ff_cold
     - 561.3 (M1) at ff_hot
     - 1.40 at ff_hot
     - 0.15 at ss_cold extracted
     - 2.232 at ff_hot
   * - B, NMOS behind a PMOS follower
     - not ranked, cin 66.16 fF at tt
     - 67.59 at ff_cold
     - -16.1 (M3) at ss_cold extracted
     - 1.74 at ff
     - 0.00
     - 1.374 at ff_cold
   * - D, NMOS pair
     - not ranked, cin 137.88 fF at tt
     - 148.94 at ff_hot extracted
     - 41.8 (M3) at ss_cold
     - 1.72 at ff_hot
     - 0.61 at ss_cold extracted
     - 1.296 at ff_hot extracted

Corners without a view are on the TIA's schematic. The rule takes each figure over all twelve rows, so C's least bandwidth and worst peaking are those of the extraction, where the TIA's own bandwidth is still short of its row, which the chain inherits until the TIA gains (diopter-sizer architecture, section The CTLE). On the schematic alone C's chain keeps 5.26 GHz and 1.68 dB.

Every DC-coupled candidate fails on cin at tt, the first row of its table, by a factor of 2 to 7. The reason is the same in each. A device whose gate sits at the TIA's level runs at a current density that the TIA sets, and the gm that 5 dB asks for then needs a wide gate. The coupled input chooses its own gate level, so M1 runs in strong inversion (1012 uA in 14 um at tt) and a narrow gate carries the gm. The losers also lose on other rows, listed with each below.

The hand figure of cin follows the simulated one where the input device's source is at AC ground. It is within 2 % for A, whose source is vdd. It overstates C by 13 % because M1's source moves on RS and CS at 5 GHz and CC is in series, and C's hand figure passes 30 fF at tt, tt_cold and the three ff corners while the simulated one does not. It overstates D by about 40 %, because the tail node follows half of the input, and B by 40 %, because the follower's source follows its gate. The rule judges the simulated figure, as the cin row of the specification does.

Candidate A, PMOS input
~~~~~~~~~~~~~~~~~~~~~~~

M1 is a PMOS whose source and n-well are at vdd and whose gate is on the TIA's output, and RL loads its drain to ground. Its VSG is M3's plus the drop on R3, so its current density tracks M3's over the corners. It has no degeneration, since any drop in its source would come off that VSG.

In the sizing tables the terminals of a transistor are its drain, gate, source and bulk, and those of a resistor or capacitor its two ends (a resistor's third terminal is vss). Each reason gives the lookup's figures at tt.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - nf
     - Terminals
     - Reason
   * - M1
     - pmos
     - 125.00
     - 0.13
     - 25
     - ``out in vdd vdd``
     - VSG is M3's plus R3's drop (0.527 V at tt), which gives gm/ID 11.4 at 8.0 uA/um, and 1.0 mA gives 11.4 mS
   * - RL
     - rppd
     - 4.00
     - 2.37
     - 1
     - ``out vss``
     - 171 ohm makes gm (RL || ro) 1.78 (5 dB) at gm/gds 20.7, with the pole at 10.6 GHz on 30 fF and 66 fF of drain

M1 is 0.13 um long rather than M3's 0.22 um, because at 0.22 um the drain's own capacitance holds the pole under 7 GHz at any width.

=======  =========  ======  =====  =========  ======  ======  ====  =====  =======  =====  =======  =====
Corner   View       ID      gm     Headroom   cin     Hand    Gain  Boost  zt       bw     Peaking  idd
                    (uA)    (mS)   (mV)       (fF)    (fF)    (dB)  (dB)   (dBohm)  (GHz)  (dB)     (mA)
=======  =========  ======  =====  =========  ======  ======  ====  =====  =======  =====  =======  =====
tt       schematic  989.3   11.27  848.1 M1   197.22  200.43  4.92  -0.70  51.45    1.72   0.00     0.989
tt_cold  schematic  860.1   11.27  895.8 M1   198.38  201.46  4.92  -0.69  51.19    1.79   0.00     0.860
tt_hot   schematic  1262.4  11.97  765.4 M1   200.66  204.45  5.42  -0.72  52.58    1.64   0.00     1.262
ss       schematic  452.6   7.00   971.7 M1   164.11  164.83  1.11  -0.61  48.63    2.16   0.00     0.453
ss_cold  schematic  365.7   6.83   1010.7 M1  163.80  164.38  0.90  -0.60  48.20    2.25   0.11     0.366
ss_hot   schematic  644.3   7.87   905.2 M1   169.02  170.34  2.09  -0.66  50.11    2.01   0.00     0.644
ff       schematic  1932.5  17.02  648.1 M1   240.72  247.32  8.02  -0.71  54.09    1.46   0.00     1.932
ff_cold  schematic  1779.9  17.35  700.2 M1   244.14  250.71  8.16  -0.70  53.88    1.50   0.00     1.780
ff_hot   schematic  2232.3  17.23  561.3 M1   240.78  247.76  8.11  -0.72  54.91    1.40   0.00     2.232
ss_cold  extracted  329.8   6.40   1019.0 M1  160.65  160.91  0.37  -0.57  48.13    2.37   0.15     0.330
tt       extracted  913.1   10.74  864.6 M1   193.57  196.41  4.55  -0.69  51.56    1.88   0.00     0.913
ff_hot   extracted  2043.7  16.36  600.1 M1   234.66  241.03  7.75  -0.72  54.99    1.49   0.00     2.044
=======  =========  ======  =====  =========  ======  ======  ====  =====  =======  =====  =======  =====

A fails first on cin, 197.22 fF at tt. M1 needs 125 um of gate for 11 mS at the 8 uA/um that the TIA's level allows, and that load on the TIA's output holds the chain under 2.4 GHz at every corner. The current follows the TIA's level (0.37 mA at ss_cold and 2.23 mA at ff_hot, past the specification's 2.0 mA), and the gain follows the current. It falls to 0.90 dB at ss_cold, where the chain's zt is 48.20 dBohm, under the 50 dBohm row.

Candidate B, NMOS input behind a PMOS follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M2 is a PMOS source follower with its n-well on its own source. It lifts the TIA's output by its VSG onto ``ls``, and M3 from vdd, mirrored from the diode M4 with RR, sets its current. ``ls`` drives the gate of M1, an NMOS with its source on ground, and RL is M1's load.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - nf
     - Terminals
     - Reason
   * - M2
     - pmos
     - 112.70
     - 0.13
     - 23
     - ``vss in ls ls``
     - follower at gm/ID 24, the least VSG (0.371 V) at a usable ID/W, which puts ls at 1.044 V at tt, with 60 uA and 1.44 mS
   * - M3
     - pmos
     - 52.80
     - 0.13
     - 12
     - ``ls pb vdd vdd``
     - the follower's current source at gm/ID 20 for the least VDSsat (0.14 V), against the 0.156 V it has at tt
   * - M4
     - pmos
     - 13.20
     - 0.13
     - 3
     - ``pb pb vdd vdd``
     - a quarter of M3 as its reference, 15 uA
   * - RR
     - rhigh
     - 0.50
     - 15.75
     - 1
     - ``pb vss``
     - 51 kohm, (1.2 V - 0.43 V) / 15 uA
   * - M1
     - nmos
     - 5.00
     - 0.13
     - 2
     - ``out ls vss vss``
     - its gate at 1.04 V leaves no room for degeneration, so it runs at gm/ID 2.9 and 269 uA/um, with 1.34 mA and 3.9 mS
   * - RL
     - rppd
     - 2.00
     - 3.89
     - 1
     - ``vdd out``
     - 537 ohm, the most that leaves M1 50 mV over its VDSsat of 0.43 V, gives 3.8 dB with gm/gds 9.2 and a follower gain near 0.9

=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====
Corner   View       ID      gm    Headroom  cin    Hand   Gain  Boost  zt       bw     Peaking  idd
                    (uA)    (mS)  (mV)      (fF)   (fF)   (dB)  (dB)   (dBohm)  (GHz)  (dB)     (mA)
=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====
tt       schematic  1228.4  3.67  33.4 M3   66.16  93.86  3.11  -4.97  49.64    1.76   0.00     1.288
tt_cold  schematic  1298.3  4.03  32.5 M3   66.68  94.32  3.64  -4.98  49.92    1.83   0.00     1.345
tt_hot   schematic  1105.8  3.24  42.0 M3   65.57  93.48  2.46  -4.96  49.62    1.78   0.00     1.185
ss       schematic  1160.4  3.30  -13.0 M3  65.45  90.52  2.52  -5.21  50.05    2.00   0.00     1.208
ss_cold  schematic  1236.1  3.65  -11.0 M3  65.90  90.83  3.18  -5.23  50.49    2.11   0.00     1.273
ss_hot   schematic  1040.2  2.90  -7.0 M3   64.95  90.31  1.75  -5.22  49.77    1.94   0.00     1.105
ff       schematic  1247.5  3.87  89.7 M1   66.98  97.42  3.27  -4.67  49.34    1.74   0.00     1.320
ff_cold  schematic  1315.8  4.22  59.3 M1   67.59  98.08  3.72  -4.67  49.44    1.78   0.00     1.374
ff_hot   schematic  1130.8  3.43  97.9 M3   66.28  96.80  2.70  -4.67  49.50    1.74   0.00     1.225
ss_cold  extracted  1251.4  3.65  -16.1 M3  65.86  90.68  3.06  -5.18  50.82    2.14   0.00     1.288
tt       extracted  1248.4  3.67  26.6 M3   66.10  93.71  2.97  -4.94  49.98    2.16   0.00     1.308
ff_hot   extracted  1163.2  3.42  86.1 M3   66.18  96.56  2.50  -4.64  49.73    2.09   0.00     1.256
=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====

B fails first on cin, 66.16 fF at tt. The follower's gate is the CTLE's input, and at gm/ID 24 it needs 112.7 um for 60 uA, whose Cgd alone is 42 fF. The shift also leaves M3 no room. M3 has 33.4 mV of headroom at tt and leaves saturation at the ss corners (-11.0 mV at ss_cold, -16.1 mV after extraction).

At ss_cold the level that B needs is above vdd. The follower needs about 0.48 V of VSG there for its 60 uA (the lookup at ss_cold gives 0.81 uA/um at 0.495 V with gm/ID 27.4), so ``ls`` would sit at 1.13 V, and M3 would need a supply of 1.29 V to keep its VDSsat of 0.11 V and 50 mV. With 1.2 V, M3 leaves saturation and the follower's current falls. The high gate also fixes M1's gm/ID near 2.9, so the load that M1's own headroom allows gives 1.75 to 3.72 dB rather than 5 dB, and the follower's pole on M1's gate and M3's drain takes 4.6 to 5.2 dB off at 5 GHz.

Candidate C, coupled NMOS input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 is an NMOS whose gate is coupled from the TIA's output through CC and biased from M2 through RG1 and RG2 (rhigh). M2 is a replica of one of M1's fingers with RB as its share of RS, fed from vdd through RREF, so M1's current is set by resistors and thresholds rather than by the TIA. RS with CS across it degenerates M1, and RL is its load. The study includes cells/ctle.spice as it stands, with the sizes of design/ctle/sizes.txt.

=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====
Corner   View       ID      gm    Headroom  cin    Hand   Gain  Boost  zt       bw     Peaking  idd
                    (uA)    (mS)  (mV)      (fF)   (fF)   (dB)  (dB)   (dBohm)  (GHz)  (dB)     (mA)
=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====
tt       schematic  1012.2  6.33  326.1 M1  26.91  30.03  5.22  -0.47  51.75    6.56   0.71     1.162
tt_cold  schematic  984.2   6.58  356.2 M1  27.44  30.77  5.51  -0.46  51.78    6.57   0.68     1.130
tt_hot   schematic  1035.9  5.86  287.6 M1  26.20  29.03  4.71  -0.50  51.86    6.20   0.47     1.189
ss       schematic  924.3   5.87  395.5 M1  25.79  28.74  4.98  -0.52  52.50    5.39   1.19     1.061
ss_cold  schematic  900.9   6.15  421.9 M1  26.32  29.47  5.29  -0.50  52.59    5.29   1.68     1.034
ss_hot   schematic  945.4   5.41  359.7 M1  25.11  27.78  4.47  -0.55  52.48    5.26   0.90     1.085
ff       schematic  1105.7  6.77  258.3 M1  28.20  31.54  5.40  -0.44  51.47    7.45   0.06     1.270
ff_cold  schematic  1078.3  7.05  288.6 M1  28.78  32.37  5.72  -0.43  51.43    7.63   0.18     1.239
ff_hot   schematic  1127.2  6.24  220.0 M1  27.41  30.42  4.83  -0.47  51.63    6.76   0.05     1.295
ss_cold  extracted  900.9   6.15  421.9 M1  26.32  29.47  5.29  -0.50  53.05    4.64   1.81     1.034
tt       extracted  1012.2  6.33  326.1 M1  26.91  30.03  5.22  -0.47  52.23    5.74   1.22     1.162
ff_hot   extracted  1127.2  6.24  220.0 M1  27.41  30.42  4.83  -0.47  52.06    6.07   0.41     1.295
=======  =========  ======  ====  ========  =====  =====  ====  =====  =======  =====  =======  =====

C keeps at least 220.0 mV of headroom and at most 28.78 fF of cin at every corner. Its gain spans 4.47 to 5.72 dB and its current 1.03 to 1.30 mA. On the schematic its chain has 51.43 dBohm or more, 5.26 GHz or more and at most 1.68 dB of peaking. Note that cin leaves only 1.2 fF of margin at ff_cold, and the kit's schematic model of the MIM leaves out CC's bottom plate, which will count against it in the CTLE's layout release (diopter-sizer architecture, section The CTLE).

Candidate D, NMOS pair
~~~~~~~~~~~~~~~~~~~~~~

M1 and M2 form an NMOS pair whose tail M3 is mirrored from the diode M4, fed from vdd through RREF. M1's gate is the CTLE's input, and M2's gate sits on ``ref``, a divider of rhigh from vdd held by CREF and set to the TIA's level at tt. Both drains have rppd loads, and the output is M1's drain, so D inverts like the others.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - nf
     - Terminals
     - Reason
   * - M1
     - nmos
     - 130.00
     - 0.13
     - 26
     - ``out in t vss``
     - gm/ID 18 (VGS 0.457 V at VBS -0.2 V) leaves the tail 0.22 V at tt, with 0.45 mA and 8.1 mS
   * - M2
     - nmos
     - 130.00
     - 0.13
     - 26
     - ``d2 ref t vss``
     - matches M1
   * - RL1
     - rppd
     - 2.00
     - 3.93
     - 1
     - ``vdd out``
     - 543 ohm makes gm (RL || ro) / 2 1.78 (5 dB) at gm/gds 18.8, with the pole at 3.1 GHz, and gm/ID 18 holds it under 4.2 GHz at any width
   * - RL2
     - rppd
     - 2.00
     - 3.93
     - 1
     - ``vdd d2``
     - matches RL1
   * - M3
     - nmos
     - 550.00
     - 0.26
     - 110
     - ``t nb vss vss``
     - tail at gm/ID 20 for the least VDSsat (0.13 V), 9.2 times M4 for 0.9 mA, because at its 0.22 V of VDS it carries 13 % less per width than M4
   * - M4
     - nmos
     - 60.00
     - 0.26
     - 12
     - ``nb nb vss vss``
     - the tail's reference, 110 uA at gm/ID 19
   * - RREF
     - rppd
     - 2.00
     - 59.30
     - 1
     - ``vdd nb``
     - 7.7 kohm, (1.2 V - 0.35 V) / 110 uA
   * - RD1
     - rhigh
     - 0.50
     - 13.46
     - 1
     - ``vdd ref``
     - 44 kohm over 56 kohm puts ref at 0.673 V, the TIA's output at tt
   * - RD2
     - rhigh
     - 0.50
     - 17.23
     - 1
     - ``ref vss``
     - the divider's lower leg, with 12 uA through both
   * - CREF
     - cmim
     - 25.82
     - 25.82
     - 1
     - ``ref vss``
     - 1 pF holds ref still against M2's gate

=======  =========  =====  ====  ========  ======  ======  ====  =====  =======  =====  =======  =====
Corner   View       ID     gm    Headroom  cin     Hand    Gain  Boost  zt       bw     Peaking  idd
                    (uA)   (mS)  (mV)      (fF)    (fF)    (dB)  (dB)   (dBohm)  (GHz)  (dB)     (mA)
=======  =========  =====  ====  ========  ======  ======  ====  =====  =======  =====  =======  =====
tt       schematic  430.0  7.85  92.5 M3   137.88  192.39  5.44  -2.87  51.97    1.81   0.41     0.982
tt_cold  schematic  342.4  7.15  81.5 M3   135.73  190.73  5.34  -3.06  51.62    1.84   0.36     0.879
tt_hot   schematic  526.5  8.27  103.4 M3  139.02  192.02  5.29  -2.70  52.44    1.81   0.46     1.118
ss       schematic  325.1  6.79  52.6 M3   128.78  178.40  4.98  -3.06  52.51    1.91   0.45     0.821
ss_cold  schematic  241.0  5.96  41.8 M3   125.67  174.89  4.68  -3.31  51.99    1.97   0.55     0.732
ss_hot   schematic  418.4  7.34  64.3 M3   130.68  179.54  4.98  -2.85  53.00    1.90   0.46     0.943
ff       schematic  482.0  8.41  125.2 M3  145.12  204.46  5.93  -2.92  52.00    1.73   0.35     1.143
ff_cold  schematic  387.3  7.69  115.0 M3  142.85  202.88  5.89  -3.12  51.61    1.75   0.28     1.032
ff_hot   schematic  595.4  8.95  105.9 M4  146.74  204.45  5.69  -2.70  52.49    1.72   0.42     1.289
ss_cold  extracted  259.3  6.25  43.9 M3   127.41  177.63  4.81  -3.22  52.57    2.01   0.61     0.734
tt       extracted  456.1  8.15  95.5 M3   139.48  194.78  5.46  -2.77  52.48    1.94   0.51     0.986
ff_hot   extracted  641.3  9.40  105.9 M4  148.94  207.69  5.68  -2.59  52.91    1.81   0.52     1.296
=======  =========  =====  ====  ========  ======  ======  ====  =====  =======  =====  =======  =====

D fails first on cin, 137.88 fF at tt. The pair must leave its tail about 0.2 V under a common mode of 0.65 V, which holds M1 near gm/ID 18 (62 uS/um at tt). The 8 mS that 5 dB needs at half the gain of a single device then takes 130 um of gate. At ss_cold the thresholds rise and the tail keeps 41.8 mV (43.9 mV after extraction), under the 50 mV that the study asks for. At gm/ID 18 the drain's own capacitance also holds the output pole under 4.2 GHz at any width, so D gives up 2.6 to 3.3 dB at 5 GHz, and with its cin the chain stays under 2.1 GHz.

Lookups
~~~~~~~

The hand sizings used these points of ``bin/diopter lookup build/tables``, on the device tables of ``make tables``.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Device
     - Arguments
   * - A
     - M1
     - ``pmos tt l_um=0.13 vgs=0.5265 vds=1.05 vbs=0``
   * - A
     - M1 at M3's length
     - ``pmos tt l_um=0.22 vgs=0.5265 vds=0.6 vbs=0``
   * - B
     - M2
     - ``pmos tt l_um=0.13 gm_id=24 vds=1.0 vbs=0``
   * - B
     - M3, M4
     - ``pmos tt l_um=0.13 gm_id=20 vds=0.4 vbs=0``
   * - B
     - M1
     - ``nmos tt l_um=0.13 vgs=1.03 vds=0.6 vbs=0``
   * - B
     - M2 at ss_cold
     - ``pmos ss_cold l_um=0.13 vgs=0.495 vds=1.1 vbs=0``
   * - D
     - M1, M2
     - ``nmos tt l_um=0.13 gm_id=18 vds=0.75 vbs=-0.2``
   * - D
     - M3
     - ``nmos tt l_um=0.26 gm_id=20 vds=0.2 vbs=0``
   * - D
     - M4
     - ``nmos tt l_um=0.26 vgs=0.35 vds=0.35 vbs=0``

The resistor lengths take the kit's rppd as 260 ohm a square with 35 ohm um a head (the model of lib/diopter/resistor.tcl), and rhigh 0.5 um wide as 3.24 kohm a um with 0.3 kohm of heads. The rhigh figures were read off ngspice operating points at tt of two rhigh bodies 20 um long, 0.5 and 1 um wide, a run outside the study.

Hand sizing
-----------

The gain comes first. The TIA's least transimpedance is 46.29 dBohm after extraction and 45.72 dBohm on its schematic, both at ff_cold, so the CTLE must give at least 3.7 dB (4.3 dB on the schematic) there. We aimed at about 5 dB.

The gain must hold up to 5 GHz with 30 fF at the output. For a stage whose zero cancels its output pole, the DC gain times the bandwidth is about gm / (2 pi Cout), whatever the degeneration, and Cout is about 40 fF with M1's drain and RL. A gain of 1.8 over 13 GHz then needs gm near 6.5 mS. The degeneration only sets how much of the load's drop goes into gain, and the drop across RL is held near 0.55 V so that M1 keeps its headroom.

The input capacitance decides the inversion level. Per mS of gm, Cgs / (1 + gm Zs) + Cgd (1 + A) costs about 4.2 fF at gm/ID = 6, 5.8 fF at 8 and 8.3 fF at 10, from ``diopter lookup`` of sg13_lv_nmos at L = 0.13 um, VDS = 0.5 V and tt, with a gate-to-drain gain of 1.8 and 1 + gm Zs of 1.7. Cgd is a third of Cgg at this length, so the Miller term dominates. A gm of 6.5 mS therefore fits under 30 fF only near gm/ID = 6, at about 1 mA. M1 is 14 um at L = 0.13 um, in fingers of 2 um so that M2 can be one of them.

RS of 75 ohm gives gm RS near 0.5, and CS of 300 fF puts the zero near 7 GHz, close to the output pole of RL with Cout. The first cut is therefore nearly flat, with a boost of -0.43 to -0.55 dB at 5 GHz. A lower zero buys bandwidth but adds to the peaking at ss_cold, which binds (review of the chosen candidate, finding 3).

These sizes were settled by scratch ngspice runs of hand variations at the nine corners, outside the project and not committed. Their figures are not quoted here, and those of the sizes are below.

Figures
-------

signoff judges each row of the CTLE on its schematic item until the CTLE's layout release. That item runs the TIA's extracted netlist beside the CTLE's schematic, so the table below is also the chain on the TIA's extraction. From ``signoff run signoff/ctle.toml`` on the tree of commit 9597d1e:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - cin (fF)
     - boost (dB)
     - noise (pA/rtHz)
     - idd (mA)
     - eye10 (mV)
     - startup (mV)
   * - tt
     - 52.23
     - 5.74
     - 1.22
     - 26.9
     - -0.47
     - 24.57
     - 1.162
     - 3.99
     - 0.009
   * - tt_cold
     - 52.30
     - 5.76
     - 1.18
     - 27.4
     - -0.46
     - 22.41
     - 1.130
     - 4.03
     - 0.019
   * - tt_hot
     - 52.26
     - 5.47
     - 1.01
     - 26.2
     - -0.50
     - 25.90
     - 1.189
     - 3.86
     - 0.001
   * - ss
     - 52.92
     - 4.71
     - 1.49
     - 25.8
     - -0.52
     - 23.76
     - 1.061
     - 3.35
     - 0.002
   * - ss_cold
     - 53.05
     - 4.64
     - 1.81
     - 26.3
     - -0.50
     - 21.72
     - 1.034
     - 3.15
     - 0.008
   * - ss_hot
     - 52.82
     - 4.62
     - 1.28
     - 25.1
     - -0.55
     - 25.41
     - 1.085
     - 3.18
     - 0.011
   * - ff
     - 52.00
     - 6.60
     - 0.62
     - 28.2
     - -0.44
     - 25.20
     - 1.270
     - 3.91
     - 0.005
   * - ff_cold
     - 52.01
     - 6.77
     - 0.68
     - 28.8
     - -0.43
     - 23.32
     - 1.239
     - 3.93
     - 0.014
   * - ff_hot
     - 52.06
     - 6.07
     - 0.41
     - 27.4
     - -0.47
     - 26.00
     - 1.295
     - 3.99
     - 0.016

Over the 30 mismatch samples at tt, zt is 52.01 to 52.44 dBohm, bw 5.65 to 5.84 GHz, the peaking 0.94 to 1.42 dB, the noise 24.24 to 24.88 pA/rtHz and idd 1.097 to 1.196 mA. Every row holds but bw, which misses at the three ss corners because the TIA alone gives 4.71 GHz at ss_hot after extraction. The ideal fixed equaliser of the CTLE plan review reaches 4.96 GHz at 2 dB of peaking on the same extraction, so the first cut's 4.62 GHz is within 0.34 GHz of what any first-order CTLE could give there. The stretch row bw_tt misses with 5.74 GHz. The planted fault ctle_big_zero (CS four times its area) was caught by the peaking row, at 3.09 dB at ss_cold.

The same chain on both schematics, from ``signoff sim signoff/ctle.toml BENCH --schematic`` for each bench on the same tree, which the CTLE plan review's bound of 5.90 GHz refers to:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt (dBohm)
     - bw (GHz)
     - peaking (dB)
     - cin (fF)
     - noise (pA/rtHz)
     - eye10 (mV)
   * - tt
     - 51.75
     - 6.56
     - 0.71
     - 26.9
     - 27.25
     - 3.66
   * - tt_cold
     - 51.78
     - 6.57
     - 0.68
     - 27.4
     - 24.97
     - 3.79
   * - tt_hot
     - 51.86
     - 6.20
     - 0.47
     - 26.2
     - 28.22
     - 3.80
   * - ss
     - 52.50
     - 5.39
     - 1.19
     - 25.8
     - 25.71
     - 3.96
   * - ss_cold
     - 52.59
     - 5.29
     - 1.68
     - 26.3
     - 23.59
     - 3.81
   * - ss_hot
     - 52.48
     - 5.26
     - 0.90
     - 25.1
     - 27.03
     - 3.88
   * - ff
     - 51.47
     - 7.45
     - 0.06
     - 28.2
     - 28.13
     - 3.56
   * - ff_cold
     - 51.43
     - 7.63
     - 0.18
     - 28.8
     - 26.21
     - 3.64
   * - ff_hot
     - 51.63
     - 6.76
     - 0.05
     - 27.4
     - 28.48
     - 3.59

Here every row holds at the nine corners, bw by 0.26 GHz at ss_hot, and the 30 samples at tt give bw 6.44 to 6.65 GHz and peaking 0.46 to 0.96 dB. The chain's least bw of 5.26 GHz sits under the review's 5.90 GHz because this first cut is flat rather than boosted.

Open items
----------

signoff/pending holds what is not met:

- ``ctle:spec:ROW`` for each of the 13 rows, until the CTLE's layout release;
- ``ctle:spec:bw/schematic``, the bandwidth on the TIA's extraction above;
- ``diopter:ctle:cc-bottom-plate``. The schematic model of the MIM has no bottom plate. With the kit's RF MIM model in its place, cin rises to 38.6 to 42.2 fF on the TIA's extraction (36.7 fF with CC at 1 pF), because at 5 GHz CC is a short and its bottom plate loads the TIA on whichever side it faces. The layout release must size CC, M1 and the gate's bias element together with the bottom plate in view. A bias element with far less capacitance per ohm than rhigh would let CC shrink without the shelf above;
- ``diopter:stretch:ctle_bw_tt``.
