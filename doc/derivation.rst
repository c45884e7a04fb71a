Relations and their derivation
==============================

The tool predicts the TIA's input resistance, bandwidth, transimpedance, input noise and active inductor from relations after "Designing and Simulating of an Inductorless, Low-Power and Low-Noise Trans-Impedance Amplifier Based on Active Feedback for 10 Gbps Applications Using the Ratio of Trans-Conductance to Drain Current Methodology" (the paper below). Each relation is kept once, in lib/diopter/tia.relations, as one ``name = expression`` line with the paper's equation number in a comment. The file is data and is never sourced. lib/diopter/relations.tcl reads it and translates each expression into a Tcl expr and into Maxima input. derive/tia.mac writes the small-signal nodal equations of the TIA, solves them, rederives every relation and subtracts our form from the rederived one.

Where the paper's printed form disagrees with the nodal solution, the file keeps the rederived form. The sections below give both and the reason.

Common syntax
-------------

An expression holds real constants (``2``, ``0.5``, ``1.5e-3``), named symbols, ``pi``, the operators ``+ - * /`` and ``**``, parentheses and ``sqrt(...)``. ``**`` binds tighter than a sign and is right-associative, so ``-a**2`` is ``-(a**2)`` and ``a**b**c`` is ``a**(b**c)``. A relation may use the name of another relation, and the reader orders them so that each comes after the ones it uses.

.. list-table::
   :header-rows: 1

   * - Written
     - Tcl expr
     - Maxima
   * - ``1/2``
     - ``(1.0 / 2.0)``
     - ``(1 / 2)``
   * - ``a**b**c``
     - ``pow($a, pow($b, $c))``
     - ``(a^(b^c))``
   * - ``2.5e-3*pi``
     - ``(2.5e-3 * 3.141592653589793)``
     - ``((25/10^4) * %pi)``

Every number goes to Tcl as a double, because ``1/2`` is 0 in Tcl and ``^`` is XOR there. Every number goes to Maxima as an exact rational, so the subtraction stays exact. Values that a caller passes to ``::diopter::relations::evaluate`` are read as decimal doubles too (``010`` is ten, not octal eight). Symbol names that Maxima reads as syntax (``do``, ``for``, ``if`` and the like) are rejected.

Symbols
-------

All values are in SI units. The caller forms ``cin3`` from its device tables (photodiode, M5's gate, M2's source and M1's drain, doc/predict.rst).

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
   * - ``gm1`` ... ``gm7``, ``gmb2``
     - transconductances of M1, M2, M3, M5 and M7, and M2's body transconductance
   * - ``gds1`` ... ``gds8``
     - output conductances, with ``gds6`` and ``gds8`` the triode loads
   * - ``rds4``
     - channel resistance of M4 at VDS = 0
   * - ``cgs3``
     - the whole capacitance of g3 to ac ground: M3's Cgs and M4's gate capacitance on its g3 side
   * - ``cin3``
     - the whole input-node capacitance
   * - ``boltzmann``, ``temp``, ``gamma``
     - Boltzmann's constant, temperature in K and the thermal noise factor
   * - ``f1``, ``f2``
     - edges of the noise band in Hz (0.1 and 5 GHz for the noise row)

Nodal model
-----------

derive/tia.mac writes Kirchhoff's current law at in, n2, n3, out and g3. Every device is ``gm vgs + gds vds`` from drain to source, plus ``gmb vbs`` for M2, the only device whose bulk is not at its source. M4 sits at VDS = 0, where its gm is zero, so it is the resistor ``rds4``. M6 and M8 have their gates at vss and are ``gds6`` and ``gds8``. The capacitances are ``cin3`` at in, ``cl`` at out, ``cgs3`` from g3 to ac ground and one capacitance each at n2 and n3. Coupling capacitances between nodes are taken as folded into these node capacitances, as the paper's eqs. (22) to (25) do. The photodiode current ``iin`` flows into in, and each device has its own noise current from drain to source.

Relations
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Paper
     - Ours
     - Approximation
   * - ``a1``
     - eq. (13), gm5 (rds5 || rds6)
     - ``gm5 / (gds5 + gds6)``, the same
     - s = 0
   * - ``a2``
     - eq. (14), gm7 (rds7 || rds8)
     - ``gm7 / (gds7 + gds8)``, the same
     - s = 0
   * - ``rin3``
     - eq. (26), 1 / (gm1 A1 A2 + gm2 (1 + A1))
     - see below
     - s = 0, nothing else neglected
   * - ``zt``
     - eq. (29), gm2² ro2 / (2 (gm2 + gm1 A2)(gm3 gm2 ro2 + gm1 A1 A2))
     - see below
     - s = 0, nothing else neglected
   * - ``f3db``
     - eq. (31), 1 / (2 pi Cin3 Rin3)
     - ``1 / (2 * pi * cin3 * rin3)`` with our ``rin3``
     - only the input node has a capacitance
   * - ``l1``
     - eq. (11), Cgs4 / gm3 (rds4 - 1/gm3)
     - ``cgs3 / gm3 * (rds4 - 1 / gm3)``
     - gds3 and M3's gate-drain capacitance left out
   * - ``omega2``
     - none, used by eq. (38)
     - ``4 * pi**2 * (f1**2 + f1 * f2 + f2**2) / 3``
     - exact band average of omega²
   * - ``noise``
     - eq. (38)
     - see below
     - gds2 = 0, only the input node has a capacitance

Input resistance and transimpedance
-----------------------------------

At s = 0 the g3 node carries no current, so V(g3) = V(out), and A1 and A2 are real. With G_fb = gm1 a1 a2 + gds1 for the feedback sink, G_cg = gm2 (1 + a1) + gmb2 + gds2 for the common-gate path and G_out = gm3 + gds3 the nodal solution is exactly::

    D    = (G_out + gds2) G_fb + G_out G_cg
    rin3 = (G_out + gds2) / D
    zt   = G_cg / D

With gds1 = gds2 = gmb2 = 0 this is the paper's eq. (26), 1 / (gm1 a1 a2 + gm2 (1 + a1)), and Z_T = gm2 (1 + a1) R_in / gm3, the rule of thumb of the budget. We keep M2's body effect because M2's source sits up to 0.67 V above its bulk, and we keep every gds because nothing in the solution needs them gone.

The paper's eq. (29) cannot be reached from its own nodal equations. It has a factor 2 in the denominator, and gm2 + gm1 A2 in place of gm2 (1 + A1) + gm1 A1 A2. At the check's fixed point (derive/tia.point) the printed form gives 69 Ω against our 173 Ω, both from the check runs of tests/relations.test (relations-49 and relations-48).

Bandwidth
---------

With the capacitances of n2, n3, out and g3 set to zero the transfer is a single pole at 1 / (cin3 rin3), and derive/tia.mac fails if it is not. So eq. (31) holds as printed, with our ``rin3``. Note that the budget puts the A1 and output poles near the input pole, so this relation is a first estimate and the full network solve of the prediction check decides the bandwidth.

Active inductor
---------------

Seen from out, M3 with M4 as its gate resistor is::

    Z(s) = (1 + s cgs3 rds4) / (gm3 + s cgs3)

which is exactly 1/gm3 in series with L1 parallel to rds4 - 1/gm3, with L1 = cgs3 (rds4 - 1/gm3) / gm3. The paper's eqs. (10) and (11) have the same shape with Cgs4. In the nodal equations the capacitance is the one that g3 charges through rds4, which is M3's gate capacitance plus M4's gate capacitance on the g3 side. At VDS = 0 M4's channel charge splits evenly between its two ends, so that part is about as large as M4's Cgs, but M4's Cgs proper sits at out. We keep the symbol ``cgs3`` for the whole g3 capacitance, and the caller must add M4's share to M3's Cgs. gds3 is a conductance in parallel with Z(s) and is left out of L1. Cgd3 and M4's drain junction (both from g3 to out) are neglected.

Input noise
-----------

``noise`` is the input-referred noise current density averaged over f1 to f2 in A²/Hz, so ``sqrt(noise)`` is comparable with the noise row (the integrated input noise over 0.1 to 5 GHz divided by the square root of 4.9 GHz). Each device's thermal noise (4kTγgm for M1, M2, M3, M5 and M7, 4kT gds for the triode devices M4, M6 and M8) is referred to the input through the nodal solution: its transfer to out over the signal's, squared at s = jω and averaged over the band. With K = gm2 (1 + a1) + gmb2 and G = gm1 a1 a2 + gds1 + K the terms are:

.. list-table::
   :header-rows: 1

   * - Devices
     - Weight of the noise current density
     - Paper's eq. (38)
   * - M1
     - 1
     - 1
   * - M7, M8
     - (gm1 / (gds7 + gds8))²
     - neglected
   * - M2
     - ((gm1 a1 a2 + gds1)² + ω² cin3²) / K²
     - neglected
   * - M3
     - (G² + ω² cin3²) / K²
     - 1
   * - M4
     - (gm3 rds4)² (G² + ω² cin3²) / K²
     - 1
   * - M5, M6 (over gm5², as a gate voltage of M5)
     - a1² ((gm2 gds1 - (gm2 + gmb2) gm1 a2)² + ω² gm2² cin3²) / K²
     - ω² Cin3² + 1 / R_in3²

The paper weighs M5's gate noise by 1 / R_in3². In the nodal solution that voltage drives the feedback through A1 and the common-gate device alike, and most of the low-frequency part cancels at the output, so the low-frequency weight is (a1 gm1 a2 / (1 + a1))² and the capacitive one carries a factor (a1 / (1 + a1))². This settles design-review finding 9 against eq. (38). On the other hand M3's and M4's noise reach the input multiplied by G / K, which is more than 1, M4's by gm3 rds4 squared on top because its noise voltage sits on M3's gate, and M2's and A2's noise are not small.

At the fixed point ``make check-symbolic`` gives 9.67e-22 A²/Hz (31 pA/√Hz). The paper's printed form, averaged the same way, gives 3.51e-21 A²/Hz (59 pA/√Hz) at the same point in relations-49.

The following is neglected:

* gds2, which cuts the output node off from the input, so cl and gds3 drop out
* the capacitances of n2, n3 and g3. M4's noise then keeps its low-frequency weight, which overstates it near the top of the band once cgs3 rds4 is not small against 1 / (2π f2)
* flicker noise (the band starts at 0.1 GHz), induced gate noise, the photodiode's own noise and any correlation between devices

Check
-----

``make check-symbolic`` runs ``bin/diopter check-symbolic build/symbolic``. It translates the relations into build/symbolic/ours.mac, writes the point into the same file, runs Maxima in batch mode on derive/tia.mac, and reads one result line per relation. The difference of the two forms must settle to 0 under ratsimp, radcan and fullratsimp, and our form at derive/tia.point must agree within a relative 1e-9 between Tcl and Maxima. A missing maxima, a Maxima error, a missing or unparsed result line, a relation that derive/tia.mac does not rederive and a rederived relation missing from the file all fail the check. The run with PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk printed::

    relation difference               tcl               maxima            verdict
    a1       0                        2.4285714286e+00  2.4285714286e+00  pass
    a2       0                        2.0000000000e+00  2.0000000000e+00  pass
    rin3     0                        4.7616558949e+01  4.7616558949e+01  pass
    zt       0                        1.7263076511e+02  1.7263076511e+02  pass
    f3db     0                        9.8306720211e+09  9.8306720211e+09  pass
    l1       0                        3.6734693878e-09  3.6734693878e-09  pass
    omega2   0                        3.3569814436e+20  3.3569814436e+20  pass
    noise    0                        9.6660372635e-22  9.6660372635e-22  pass
    8 of 8 relations pass

The point holds round values near the first cut's budget. It is not a sized design, and its figures only show that both evaluations agree.
