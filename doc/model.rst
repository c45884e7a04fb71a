Hand-over model
===============

The TIA is handed over to the system team as a Verilog-A model (models/tia.va, module ``tia_va``) with the ports of the cell: ``in``, ``out``, ``vdd`` and ``vss``. It is a behavioural view for system simulation, not the block, and it is never signed off in place of the extracted netlist. ``make model`` compiles it with OpenVAF into build/osdi/tia.osdi, which ngspice loads with ``osdi``, and ``make test`` builds it before signoff runs.

The model
---------

The input is a resistor ``rin`` to the DC level ``vin0`` in parallel with the model's own capacitance ``cin``. The current that ``rin`` takes is carried to the output through ``zt0`` and a second-order section (``f0``, ``q``) with a zero at ``fz``, and the output drives the load through ``rout`` from the level ``vout0``. A constant ``idd`` flows from ``vdd`` to ``vss``. With the bench's photodiode (200 fF) and load (30 fF) the transimpedance is

.. math::

   Z_T(s) = \frac{z_{t0}\,(1 + s/\omega_z)}
   {(1 + s\,r_{in}(c_{in} + C_{pd}))\,(1 + s/(\omega_0 q) + s^2/\omega_0^2)\,(1 + s\,r_{out} C_L)}

so the input pole comes from ``rin`` with the photodiode and ``cin``, and the output pole from ``rout`` with the load. Note that the real input impedance of the regulated cascode rises above 1 GHz (about 126 ohm at 4 GHz on the extraction), which the model's ``rin`` and ``cin`` do not follow. The model gives ``zin`` at 1 MHz, not above.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Fitted at tt
   * - vin0
     - V
     - DC level of ``in`` with no photocurrent
     - 0.433747
   * - vout0
     - V
     - DC level of ``out`` with no photocurrent
     - 0.681049
   * - rin
     - ohm
     - input resistance
     - 50.47
   * - cin
     - F
     - the model's own input capacitance, besides the photodiode
     - 88.6f
   * - zt0
     - ohm
     - low-frequency transimpedance, positive where ``out`` rises with current into ``in``
     - 224.22
   * - f0
     - Hz
     - natural frequency of the second-order section
     - 4.734G
   * - q
     -
     - quality factor of the second-order section
     - 1.077
   * - fz
     - Hz
     - zero of the second-order section
     - 11.15G
   * - rout
     - ohm
     - output resistance
     - 376.6
   * - idd
     - A
     - supply current from ``vdd``
     - 1.784m

The fit
-------

``make fit-model`` runs ``diopter fit-model`` on the extraction of the last signoff run (build/signoff/tia/netlists/tia.spice), so run ``make netlist layout`` and ``signoff run signoff/tia.toml --only drc,lvs,pex`` first. It simulates the netlist at tt in one ngspice deck: the operating point, and an ac sweep from 1 MHz to 100 GHz with the current into ``in`` and, on a second copy of the cell, into ``out``. The DC levels, ``idd``, ``rin``, ``zt0`` and ``rout`` are read directly at the operating point and at 1 MHz. ``cin``, ``f0``, ``q`` and ``fz`` are searched by Nelder-Mead (tcllib's math::optimize) on the complex log error of the transimpedance up to the netlist's bandwidth, with a penalty on the bandwidth and peaking against the netlist's and on a ``cin`` above 200 fF.

The penalty is there because a plain least-squares fit of this structure misses the peaking by 16 % or more. The regulated cascode's response rises slowly from 1 GHz and then falls at about 60 dB per decade above 6 GHz, which three poles and a zero follow only roughly. Without the bound on ``cin``, the search also trades a low input pole against the zero and lands on a few pF.

The fit writes models/tia_params.spice, a ``.model tia_fit tia_va`` card whose first line names the command and the extraction. The file is generated and committed, and it is not edited by hand. On the extraction of commit f3fcca4 the fit gives these figures against the netlist's at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted netlist
     - Model
   * - Z_T at 1 MHz
     - 224.22 ohm (47.014 dBohm)
     - 224.22 ohm
   * - -3 dB bandwidth
     - 5.916 GHz
     - 5.936 GHz
   * - Peaking
     - 1.421 dB
     - 1.422 dB
   * - Z_in at 1 MHz
     - 50.47 ohm
     - 50.47 ohm
   * - idd
     - 1.784 mA
     - 1.784 mA

The bench
---------

benches/tia_model.sp is the bench ``model`` of signoff/tia.toml. It places the extracted netlist (``xdut``) and the model (``nmodel``) side by side, each with its own supply, photodiode and load, and signoff loads the compiled model through its ``spice.osdi`` key. The deck compares the DC levels of ``in`` and ``out`` and the signed transimpedance at 1 MHz. Where a level differs by more than 20 mV or the transimpedance changes sign, it prints no figure, so the rows fail. Otherwise it prints ``zt_err_pct`` and ``bw_err_pct``, the magnitudes of the model's error in Z_T at 1 MHz and in the -3 dB bandwidth. The rows ``model_zt`` and ``model_bw`` hold each to at most 10 % at tt only, because the model is fitted there.

tests/model.test runs the bench's decision on stand-in decks, in which the netlist is itself the model with other parameters: DC levels 19 and 21 mV apart, an inverted transimpedance, and errors of 10.5 % on either side.
