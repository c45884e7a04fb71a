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
