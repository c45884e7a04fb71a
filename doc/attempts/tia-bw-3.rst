bw, attempt 3 of 3: the sizes of the 1.3 dB search
==================================================

The third of three attempts on the TIA's bw row (at least 5 GHz at every corner, after extraction). The sizes and figures are from Regulated-cascode TIA (Attempt 3 on bandwidth and peaking, and its part The adopted sizes). The run, the product at ss_hot and the reason it fell short are from Regulated-cascode TIA (Record of the three attempts).

Sizes
-----

design/tia/sizes.txt at commit f3fcca4, the point of the search that held its predicted peaking to 1.3 dB in both views. Widths are totals over the fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - M1
     - 4.54
     - 0.13
     - 1
   * - M2
     - 25.10
     - 0.15
     - 5
   * - M3
     - 348.60
     - 0.22
     - 70
   * - M4
     - 44.55
     - 0.13
     - 9
   * - M5
     - 43.56
     - 0.25
     - 9
   * - M6
     - 6.91
     - 0.13
     - 1
   * - M7
     - 3.61
     - 0.13
     - 1
   * - M8
     - 16.80
     - 0.33
     - 3
   * - R3 (rppd)
     - 2.00
     - 1.61
     - 1

Run
---

The figures come from the trial sign-off of these sizes: ``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` in a work tree of its own, then ``make wells`` on the same extracted netlist. The cell is 1112.0 um2. The commit that the trial ran at is not recorded. The record then names the sign-off run of ``.ci/run`` on the commit that adopts the sizes (f3fcca4 adopts them), but it gives neither that run's commit nor its figures.

Figures
-------

bw after extraction, in signoff's view and with the well junctions:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw (GHz)
     - with the junctions (GHz)
   * - tt
     - 5.91
     - 5.52
   * - tt_cold
     - 5.94
     - 5.54
   * - tt_hot
     - 5.63
     - 5.21
   * - ss
     - 4.81
     - 4.52
   * - ss_cold
     - 4.73
     - 4.45
   * - ss_hot
     - 4.71
     - 4.41
   * - ff
     - 6.90
     - 6.27
   * - ff_cold
     - 7.10
     - 6.47
   * - ff_hot
     - 6.34
     - 5.67
   * - tt, 30 samples
     - 5.82 to 6.02
     - not recorded

The least bandwidth is 4.71 GHz at ss_hot, and 4.41 GHz with the junctions. bw misses at ss, ss_cold and ss_hot in both views.

No other binding row missed. Every one of them holds at the nine corners and over the 30 samples, and the peaking holds in both views (1.85 dB at ss_cold at most in signoff's view, 1.38 dB with the junctions). Of the stretch rows, bw_tt missed with 5.91 GHz at tt, while step_overshoot and eye10 held.

Why it fell short
-----------------

The sizes lack product at the ss corners. Z_T x BW at ss_hot is 1.23 THzohm in signoff's view (262 ohm times 4.71 GHz), where 5 GHz at that Z_T needs 1.31 THzohm, and the sizes cannot buy it without giving up Z_T at ff_cold, because every corner's input resistance moves together. Closing it needs a reference for the branch current or a smaller input capacitance, not new sizes.
