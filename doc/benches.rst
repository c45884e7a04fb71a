Benches
=======

Every bench in benches/ is a plain ngspice deck with a title line. It loads the TIA with the 200 fF photodiode capacitance at ``in`` and 30 fF at ``out``, and prints its figures as ``name = number``. signoff runs each deck on the extracted netlist at the nine corners of the specification, and over 30 mismatch samples at tt where a row asks for them, and supplies the models, the temperature and the cell.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
     - Rows
   * - op
     - benches/tia_op.sp
     - idd_ma, v_in, v_out, v_n2, v_n3, v_g3
     - idd
   * - ac
     - benches/tia_ac.sp
     - zt_dbohm, bw_ghz, peaking_db, peak_ghz, zin_ohm
     - zt, bw, peaking, zin, bw_tt
   * - noise
     - benches/tia_noise.sp
     - irn_avg_pa
     - noise
   * - step
     - benches/tia_step.sp
     - rise_ps, overshoot_pct, swing_mv
     - step_overshoot (stretch)
   * - eye
     - benches/tia_eye.sp, with benches/eye_post.tcl
     - eye10_mv, eye50_mv, eye100_mv, eye200_mv and width10_ps to width200_ps
     - eye10 (stretch)
   * - startup
     - benches/tia_startup.sp
     - err_mv, states, err_ramps_mv
     - startup
   * - model
     - benches/tia_model.sp, with the compiled model (doc/model.rst)
     - zt_err_pct, bw_err_pct
     - model_zt, model_bw (tt only)

Step response
-------------

The step bench drives a 50 uA step with a 1 ps edge into ``in`` at 1 ns and runs to 5 ns. The output is normalised to its swing, from the value just before the step to the mean over the last nanosecond, so the figures do not depend on the sense of the transimpedance. rise_ps is the time from 10 % to 90 % of the swing on the first rise, and overshoot_pct is how far the normalised output peaks above 1, printed as 0 when it never does. On the schematic at tt the output was within 1 uV of its final value 1 ns after the step, so the last nanosecond is flat.

The stretch row step_overshoot allows 25 %, about what a second-order response with 2 dB of peaking gives.

Eye
---

The eye bench drives four copies of the TIA with a unipolar PRBS7 current at 10 Gb/s, 0 to 10, 50, 100 and 200 uA, with 20 ps edges. The input therefore carries the mean photocurrent as DC, as a photodiode does, and at 200 uA M1 sinks 100 uA more on average. The pattern comes from lib/diopter/prbs.tcl, a seven-stage Fibonacci register for x^7 + x^6 + 1 seeded with ones, which starts 1111111000000100000110000101000111. ``tclsh benches/tia_eye_bits.tcl`` writes it as the PWL voltage source of benches/tia_eye_bits.inc (180 bits, committed beside the deck), and a behavioural current source per copy scales it to that copy's peak-to-peak current. eye.test checks that the committed file is what the generator writes.

After the run, benches/eye_post.tcl reads the four waveforms that the deck wrote with ``wrdata`` and measures each eye over the 127 bits (one whole period of the pattern, so every run of seven bits appears once) from the first bit at or after 5 ns. For each sampling phase on a 1 ps grid over two bit periods it takes the least sample of the ones and the greatest of the zeros. The eye height is their difference at the best phase, and the eye width is the run of phases around it where that difference stays above zero. The script refuses fewer than 100 bits, a waveform that ends before the last sample, and any line that it cannot read, and then prints no figure.

The same script serves the CTLE's eye bench, whose common-source stage inverts, so the chain's ones sit low at its output. ``--inverted`` measures the negative of each waveform, so an inverted copy of a waveform gives the same height, phase and width as the waveform itself, and ``--currents`` names the waveforms to read (``--currents 10`` reads ``out10`` only, and the default is ``10 50 100 200``). The CTLE's bench runs ``tclsh benches/eye_post.tcl --inverted --currents 10``. Before printing, the script checks each waveform's sense at the phase where the mean of the ones and the mean of the zeros differ most. If the ones sit below the zeros there, the waveform was read with the wrong polarity, and the script names the polarity and prints no figure, rather than a shut eye. We judge at that phase and not at the best one because a waveform read the wrong way is least shut where its samples follow the neighbouring bits, and there the two means hardly differ. A count of currents that does not match the file's columns fails as a garbled file.

The run takes about 40 s a corner on one core. The deck limits the time step to 5 ps, which moved the eye heights at tt by under 0.3 % from a run at 1 ps (41 s against 209 s on one core).

``make eye-long`` runs the same deck on the last sign-off run's extracted netlist at tt over four periods of the pattern (508 bits after settling) and draws the folded traces with gnuplot into build/eye_long/eye.png. ``EYE_CORNER`` and ``EYE_PERIODS`` choose another corner or length. At tt it gave the same heights as the bench to 0.01 mV (2.173, 10.805, 21.402 and 41.663 mV), so four periods find no worse eye than one.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The step and eye figures of the adopted sizes (doc/tia.rst, The adopted sizes) at the nine corners, on the extracted netlist, from their trial sign-off (``signoff run signoff/tia.toml --only drc,lvs,pex,spec`` in a work tree with those sizes):

.. list-table::
   :header-rows: 1

   * - Corner
     - rise (ps)
     - overshoot (%)
     - eye10 (mV)
     - eye50 (mV)
     - eye100 (mV)
     - eye200 (mV)
     - width10 (ps)
     - width200 (ps)
   * - tt
     - 59.9
     - 19.5
     - 2.217
     - 11.07
     - 22.02
     - 42.71
     - 85
     - 85
   * - tt_cold
     - 59.4
     - 19.9
     - 2.169
     - 10.81
     - 21.47
     - 41.21
     - 87
     - 87
   * - tt_hot
     - 63.2
     - 17.3
     - 2.297
     - 11.46
     - 22.81
     - 44.91
     - 86
     - 86
   * - ss
     - 72.8
     - 20.5
     - 1.990
     - 9.79
     - 19.10
     - 35.68
     - 83
     - 82
   * - ss_cold
     - 72.9
     - 22.4
     - 1.811
     - 9.07
     - 18.02
     - 33.76
     - 80
     - 83
   * - ss_hot
     - 74.7
     - 18.3
     - 2.016
     - 9.96
     - 19.55
     - 37.25
     - 84
     - 84
   * - ff
     - 52.0
     - 16.1
     - 2.100
     - 10.42
     - 20.61
     - 40.43
     - 95
     - 96
   * - ff_cold
     - 50.4
     - 16.8
     - 2.041
     - 10.10
     - 19.94
     - 38.96
     - 95
     - 96
   * - ff_hot
     - 56.9
     - 13.2
     - 2.299
     - 11.48
     - 22.83
     - 45.13
     - 94
     - 94
   * - stretch row
     -
     - at most 25
     - at least 1
     -
     -
     -
     -
     -

Both stretch rows hold at every corner. The overshoot is at most 22.4 %, at ss_cold, where the peaking is largest (1.85 dB), and eye10 is at least 1.811 mV, also at ss_cold. The eye height grows almost in proportion to the current. At 200 uA it falls short of twenty times the 10 uA eye by 4 % at tt and by 7 to 10 % at the ss corners, and at ff_hot it falls 2 % short.

At attempt 2's sizes (the sign-off run of ``.ci/run`` on a clean clone at 268d140) the overshoot was 28.2 to 36.0 %, with 2.3 to 3.5 dB of peaking, and eye10 was at least 1.875 mV, at ss.

Start-up
--------

The loop from ``in`` through A1 and A2 back to M1's gate could in principle hold a second state, with M1 fully on and the input pulled low, which a plain operating point can miss. The startup bench ramps a copy's supply from 0 to 1.2 V in 10 ns, runs for 200 ns, and prints err_mv, the output's distance from a reference copy on a steady supply. The reference's operating point starts from ``.nodeset v(in_ref)=0.42``, within 50 mV of the normal V(in) at every corner (0.387 V at ff_hot to 0.448 V at ss_cold in attempt 2's extracted cell, 0.405 to 0.465 V on the schematic of the adopted sizes). Without it, a cell with two states can put the reference in the latched one and the ramped copy in the normal one, and the figure then fails for the wrong reason.

The bench prints two more figures, which no row judges. states counts the DC solutions of the free cell. A third copy has ``in`` held by a voltage source swept from 0 to the supply in 1 mV steps, and each sign change of the current in that source is one solution, because n2, n3 and ``out`` each follow from V(in). err_ramps_mv is the worst output error after ramps of 0.1, 1, 100 and 1000 ns, each with a 1 ns step floor so that the bench stays near 35 s a corner.

tests/cases/startup_latched.spice is the TIA with a latch added. An inverter on ``in`` that trips near 0.31 V and a second inverter drive a pmos from vdd to n3, which overpowers M7 while ``in`` sits low and is off at the normal 0.42 V. The latched state holds V(in) at 0.24 V rather than near 0, because M1 in triode works against M2's branch. A 50 fF capacitor from vdd to the first inverter's output holds it high during the ramp, so the 10 ns ramp ends latched. The bench gives err_mv = 361 mV and states = 3 on it at tt, so it fails the row. startup_latched_slow.spice has no capacitor. Its 10 ns ramp ends normal and passes the row, while states = 3 and err_ramps_mv = 361 mV (from the 1000 ns ramp) still show the second state. tests/startup.test holds both, with stand-ins that check the count of crossings at the ends of the sweep.

``make study-startup`` (``tclsh study/startup_latch.tcl FOLDER NETLIST``) runs the count and the five ramps at the nine corners with a 100 ps step. On attempt 2's extracted netlist (the sign-off run at 268d140) every corner has exactly one state, and no ramp from 0.1 to 1000 ns leaves the output more than 0.001 mV from the operating point:

.. list-table::
   :header-rows: 1

   * - Corner
     - V(in) (V)
     - V(n2) (V)
     - V(n3) (V)
     - V(out) (V)
     - States
     - Worst ramp error (mV)
   * - tt
     - 0.416
     - 1.034
     - 0.737
     - 0.680
     - 1
     - 7.6e-04
   * - tt_cold
     - 0.430
     - 1.064
     - 0.737
     - 0.663
     - 1
     - 5.3e-04
   * - tt_hot
     - 0.398
     - 1.004
     - 0.756
     - 0.693
     - 1
     - 3.6e-04
   * - ss
     - 0.433
     - 1.077
     - 0.744
     - 0.667
     - 1
     - 6.6e-04
   * - ss_cold
     - 0.448
     - 1.106
     - 0.742
     - 0.650
     - 1
     - 7.3e-04
   * - ss_hot
     - 0.412
     - 1.046
     - 0.765
     - 0.682
     - 1
     - 3.1e-04
   * - ff
     - 0.402
     - 1.001
     - 0.739
     - 0.672
     - 1
     - 7.2e-04
   * - ff_cold
     - 0.414
     - 1.029
     - 0.739
     - 0.655
     - 1
     - 7.4e-04
   * - ff_hot
     - 0.387
     - 0.972
     - 0.757
     - 0.688
     - 1
     - 2.0e-04

The schematic also has one state at every corner. In the sign-off run of ``.ci/run`` at commit 268d140 the bench itself gave states = 1 at every corner, err_mv of 3.1e-08 to 5.5e-08 mV and err_ramps_mv of at most 0.022 mV. On the adopted sizes the trial sign-off gave states = 1 at every corner, err_mv of 2.6e-08 to 4.4e-08 mV and err_ramps_mv of at most 0.033 mV. The count sees only a state that shows at ``in``. A cell that latched on a node of its own, with the same V(in) in both states, would be counted as 1, and only its ramp errors would show it (the stand-in startup_ramp_fast.spice is such a cell).

The CTLE's benches
------------------

The CTLE's decks (benches/ctle_*.sp, run by signoff/ctle.toml) all drive the chain: the photodiode current and 200 fF at the TIA's input, the TIA's output into the CTLE's input as its only load, and 30 fF at the CTLE's output. The TIA and the CTLE each have their own supply source at {vdd} (``vdd_tia`` and ``vdd_ctle``), so idd_ma is the CTLE's own current with its bias. The CTLE has no layout yet, so signoff judges each row's schematic item, and there it runs the TIA's extracted netlist beside the CTLE's schematic (the cells.spice of each run folder holds both).

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
     - Rows
   * - op
     - benches/ctle_op.sp
     - idd_ma, v_in (the TIA's output), v_out, v_g, v_s, v_bias
     - idd
   * - ac
     - benches/ctle_ac.sp
     - zt_dbohm, bw_ghz, peaking_db, peak_ghz, cin_ff, boost_db
     - zt, bw, peaking, cin, bw_tt
   * - noise
     - benches/ctle_noise.sp
     - irn_avg_pa
     - noise
   * - eye
     - benches/ctle_eye.sp, with ``benches/eye_post.tcl --inverted --currents 10``
     - eye10_mv, width10_ps
     - eye10
   * - startup
     - benches/ctle_startup.sp
     - err_mv, err_tia_mv
     - startup

The ac bench takes zt, bw and peaking as the TIA's bench does, from a sweep that starts at 1 MHz. cin_ff comes from the current through a 0 V source between the TIA's output and the CTLE's input, as the imaginary part of that current over the input voltage, divided by 2 pi f, at 5 GHz. boost_db is the CTLE's own gain, from its input to its output, at 5 GHz less the same gain at 1 MHz, so a stage that falls before 5 GHz prints a negative boost.

The common-source stage inverts, so the chain's ones are low at its output, and the eye is read with ``--inverted``. The post script refuses a waveform whose ones sit below its zeros in the sense it was given (see Eye above).

The start-up bench ramps both supplies from zero in 10 ns and compares the CTLE's output with that of a second chain on a steady supply. The CTLE's gate is coupled through CC and reaches its bias through RG1 and RG2, so the output settles with the time constant of that network. It is 2.05 us at ss_cold, the slowest corner, read off the error at 2, 5 and 10 us after the ramp, and the bench judges the output 30 us after the start, about fifteen time constants. A chain judged after 200 ns is still 337 mV off at ss_cold. tests/ctle.test runs both cases on the schematics. The bench also prints err_tia_mv, the same difference at the TIA's output, because CC hides the TIA's DC state from the CTLE. No row reads it, and the TIA's own start-up row judges the TIA's second state.

``make check-benches`` also runs ``diopter crosscheck ctle``, which reads cin and the boost by hand at tt on the schematics. cin is Cgs / \|1 + gm Zs\| + Cgd (1 + \|A\|), with Zs the degeneration RS parallel CS, A the gate-to-drain gain at 5 GHz and each capacitance from M1's operating point, in series with CC. The boost is 20 log((1 + gm RS) / (\|1 + gm Zs\| \|1 + j f / fo\|)), with fo the pole of RL against 30 fF and M1's drain capacitance. The boost is compared twice, at the committed sizes and with CS four times its area, because at the committed sizes it is under 0.5 dB and a boost read with the wrong sign would still sit within the 1 dB tolerance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second measurement
     - Tolerance
     - Bench
     - Check
   * - ac.cin_ff
     - Cgs / \|1 + gm Zs\| + Cgd (1 + \|A\|) in series with CC
     - 25 %
     - 26.91 fF
     - 26.55 fF
   * - ac.boost_db
     - gm, RS parallel CS and the output pole
     - 1 dB
     - -0.47 dB
     - -0.61 dB
   * - ac.boost_db, CS four times its area
     - the same
     - 1 dB
     - 1.54 dB
     - 1.36 dB

Planted faults
--------------

Each fault of signoff/tia.toml and signoff/ctle.toml is a patch in tests/faults that signoff applies to a copy of the project. It must turn a passing item into a failing one. faults.test checks that each patch still applies to the tree and opens with the words that mark it as a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Caught
   * - tables_swapped
     - the table loader swaps the nmos and pmos tables
     - make check-tables
     - yes
   * - ss_as_ff
     - the prediction takes the ff tables at the ss corners
     - make check-predict
     - yes
   * - a2_gate_open
     - layout/tia.tcl leaves out the Metal1 riser from the n3 strap to M1's gate
     - spec:zin
     - yes (14.2 kohm at tt in a trial run)
   * - m5_half_width
     - design/tia/sizes.txt gives M5 half its width, in four fingers of 5.44 um rather than nine
     - spec:bw
     - no, because bw fails without it (tia:faults:m5_half_width)
   * - ctle_big_zero (signoff/ctle.toml)
     - design/ctle/sizes.txt gives CS four times its area, so the CTLE's zero falls from about 7 GHz to about 1.8 GHz
     - spec:peaking/schematic
     - yes, in ``signoff run signoff/ctle.toml`` at 9597d1e

On attempt 2's sizes with M5 halved, a trial run gave 5.22 GHz at tt and 4.17 to 4.21 GHz at the ss corners, so the fault will be caught once bw holds. The same run brought the peaking under 2 dB at the five corners it ran (1.36 to 1.85 dB), which points at A1's gain as a handle on the peaking.

Measurements checked a second way
---------------------------------

``make check-benches`` (doc/tia.rst) also runs the step and eye benches at tt on the schematic and sets each new figure against a second measurement:

.. list-table::
   :header-rows: 1

   * - Figure
     - Second measurement
     - Tolerance
     - Bench
     - Check
   * - step.rise_ps
     - 0.35 / bw from the ac bench
     - 25 %
     - 44.99 ps
     - 48.09 ps
   * - step.overshoot_pct
     - overshoot of a second-order low pass with the ac bench's peaking, exp(-pi zeta / sqrt(1 - zeta^2)) with 1 / (2 zeta sqrt(1 - zeta^2)) the peak
     - 35 %
     - 37.54 %
     - 31.85 %
   * - eye.eye200_mv
     - Z_T x 200 uA less the intersymbol loss, from an own run of a 200 uA step with the bit's 20 ps edge
     - 20 %
     - 33.94 mV
     - 30.88 mV

The intersymbol loss is worked out as for a linear channel. One bit is the step response less itself one period later, and the worst inner eye is its main cursor less the magnitudes of all its other cursors, taken at the best sampling delay. Each tolerance is well under a factor of 2, and a swapped sense gives a negative check, so a halved or doubled figure, or one measured on the wrong edge, fails. The overshoot sits 18 % above the second-order figure, which we put down to the zero that M3's gate resistor adds to the response. The linear eye assumes the worst bit on every cursor at once, while the pattern holds each run of seven bits only once, so it should lie below the bench's.
