bw, attempt 2 of 3: the optimiser's sizes with R3
=================================================

The second of three attempts on the TIA's bw row (at least 5 GHz at every corner, after extraction). The sizes and the figures after extraction are from Regulated-cascode TIA (Attempt 2: sizes from the optimiser with R3, and its part After extraction). The figures with the well junctions are from its part Well junctions. The run and the reason it fell short are the ones that Regulated-cascode TIA (Record of the three attempts) gives.

Sizes
-----

design/tia/sizes.txt at commit 83aeca7, the optimiser's sizes with R3 in M3's source. Widths are totals over the fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - M1
     - 5.33
     - 0.13
     - 1
   * - M2
     - 20.96
     - 0.15
     - 4
   * - M3
     - 557.76
     - 0.17
     - 112
   * - M4
     - 25.15
     - 0.13
     - 5
   * - M5
     - 42.08
     - 0.31
     - 8
   * - M6
     - 5.91
     - 0.13
     - 1
   * - M7
     - 4.10
     - 0.13
     - 1
   * - M8
     - 18.84
     - 0.34
     - 4
   * - R3 (rppd, 319.6 ohm)
     - 2.00
     - 2.20
     - 1

Run
---

The sign-off run of ``.ci/run`` on a clean clone at 263c836, whose design/tia/sizes.txt is the same as at 83aeca7. Regulated-cascode TIA (After extraction) gives its sign-off step as ``signoff run signoff/tia.toml`` on the regenerated layout. It passed drc, lvs and pex. The cell is 1415.2 um2 with 160.0 fF of wiring. ``make wells`` (``tclsh study/well_junctions.tcl``) then ran signoff's extracted netlist with and without the junctions of M3's and M4's wells, which signoff's extraction leaves out. The commit of that study run is not recorded.

Figures
-------

bw after extraction, in signoff's view and with the well junctions:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw (GHz)
     - with the junctions (GHz)
   * - tt
     - 6.04
     - 5.57
   * - tt_cold
     - 6.15
     - 5.66
   * - tt_hot
     - 5.72
     - 5.24
   * - ss
     - 4.98
     - 4.62
   * - ss_cold
     - 4.97
     - 4.62
   * - ss_hot
     - 4.83
     - 4.47
   * - ff
     - 7.04
     - 6.37
   * - ff_cold
     - 7.32
     - 6.63
   * - ff_hot
     - 6.47
     - 5.78
   * - tt, 30 samples
     - 5.92 to 6.09
     - not recorded

The least bandwidth is 4.83 GHz at ss_hot, and 4.47 GHz with the junctions. bw misses at ss, ss_cold and ss_hot in both views.

Besides bw, two rows missed in signoff's view, each as attempt 2 of 3:

- peaking, 3.48 dB at tt and over 2 dB at every corner (at most 2);
- peaking_mismatch, 3.74 dB at tt sample 28, with every sample over.

With the junctions the peaking is 1.52 dB at tt but 2.03 dB at ss_cold, so it misses there by 0.03 dB. zt, zin, bw_mismatch, noise, idd and startup held.

Why it fell short
-----------------

R3 closed the spread (Z_T 1.23 to 1 after extraction), but the sizes lacked product at the ss corners: Z_T x BW was 1.20 to 1.26 THzohm there, against 1.54 to 1.55 THzohm at the ff corners. The peaking missed because the sizes were found with the junction of M3's well, which signoff's extracted netlist does not carry.
