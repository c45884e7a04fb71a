bw, attempt 1 of 3: the optimiser's sizes without R3
====================================================

The first of three attempts on the TIA's bw row (at least 5 GHz at every corner, after extraction). Every figure below is from Regulated-cascode TIA (After extraction without R3). The run and the reason it fell short are the ones that Regulated-cascode TIA (Record of the three attempts) gives.

Sizes
-----

design/tia/sizes.txt at commit acc6ebf, the optimiser's second run without R3. Widths are totals over the fingers. The topology had no R3 yet.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - M1
     - 2.27
     - 0.13
     - 1
   * - M2
     - 22.85
     - 0.13
     - 5
   * - M3
     - 54.34
     - 0.18
     - 11
   * - M4
     - 20.16
     - 0.15
     - 4
   * - M5
     - 39.36
     - 0.27
     - 8
   * - M6
     - 7.26
     - 0.13
     - 1
   * - M7
     - 3.77
     - 0.15
     - 1
   * - M8
     - 22.70
     - 0.41
     - 5

Run
---

``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` at acc6ebf, on the layout regenerated from these sizes. It passed drc, lvs and pex. The cell is 318.8 um2 with 48.7 fF of wiring.

Figures
-------

bw after extraction, in signoff's view:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw (GHz)
   * - tt
     - 5.07
   * - tt_cold
     - 5.13
   * - tt_hot
     - 4.85
   * - ss
     - 4.19
   * - ss_cold
     - 4.27
   * - ss_hot
     - 4.06
   * - ff
     - 6.13
   * - ff_cold
     - 6.33
   * - ff_hot
     - 5.68
   * - tt, 30 samples
     - 4.89 to 5.38

The least bandwidth is 4.06 GHz at ss_hot, and tt_hot, ss and ss_cold are under 5 GHz as well. No figure with the well junctions is recorded for these sizes. The study that adds them (``make wells``) did not exist at acc6ebf.

Besides bw, three rows missed, each as attempt 1 of 3:

- bw_mismatch, 4.89 GHz at tt sample 28, with 4 of the 30 samples under 5 GHz;
- peaking, 2.01 dB at ss_cold (at most 2);
- zin, 128.9 ohm at ss_cold (at most 120).

zt, noise, idd and startup held.

Why it fell short
-----------------

The sizes lacked spread. Z_T x BW stayed nearly fixed at 1.27 to 1.32 THzohm after extraction, while Z_T spread 1.58 to 1 between ff_cold and ss_hot. So the ss corners, which have the highest Z_T, got a bandwidth near 4 GHz.
