Crossings
=========

The three sign-off corners pair each transistor corner with one end of the
supply and temperature ranges and with the passives that move the same way
(ss with res and cap high, ff with low). ``signoff/crossings.toml`` adds four
crossings that they do not reach, and each block's shortest bench was run once
at each of them, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_lowrc
     - ss
     - 1.4 V
     - -40 C
     - low
   * - ff_highrc
     - ff
     - 1.98 V
     - 125 C
     - high
   * - fast_low_supply
     - ff
     - 1.4 V
     - 125 C
     - low
   * - slow_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high

The benches are those of ``make crossings`` (``bias``, ``bias_loop``,
``ve_settle``, ``phases``, ``comparator``, ``stability``, ``dac_span``,
``startup``). Benches whose rows name temperatures ran at -40, 27 and 125 C
with the crossing's process, supply and passives, the others at the crossing's
own temperature. Every figure is from the schematic.

Every bench below ran at commit b21812d (``make crossings``: ``signoff sim
signoff/crossings.toml BENCHES --corner C -j 2``, one call a crossing), on the
cells of the sign-off run in the README. Every row that the benches print is
met at every crossing. An earlier run, at commit 8400c04 with C2 at 230 units,
missed ``vout`` at ss_lowrc, 27 C (0.6094 V), which is why C2 went to 227 units
(design notes, "Output sat high once the systematic errors were gone"); the
same point now reads 0.60602 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 52 20

   * - Crossing
     - Bench
     - Figures
     - Rows
   * - ss_lowrc
     - ``bias``
     - start 3.29 us, core 8.57 uA, VBE1 0.8307 V, p-source VSD 0.163 V
     - ``bias_startup`` met
   * -
     - ``bias_loop``
     - -40 C: 78 deg at 0.329 MHz; 27 C: 78.4 deg at 0.351 MHz; 125 C: 77.4 deg at 0.342 MHz
     - ``bias_loop`` met
   * -
     - ``ve_settle``
     - end-of-phase error ve1 0.0848 uV, ve8 0.0502 uV
     - no row
   * -
     - ``phases``
     - non-overlap 14.5 and 14.9 ns, early phases lead 5.65 and 5.46 ns
     - no row
   * -
     - ``comparator``
     - -40 C: 0 wrong at 1 mV, 0 near the rails, 6.65 ns; 27 C: 0 wrong at 1 mV, 0 near the rails, 7.12 ns; 125 C: 0 wrong at 1 mV, 0 near the rails, 27.7 ns
     - ``comparator_rail`` met
   * -
     - ``stability``
     - 102 deg
     - ``stability`` met
   * -
     - ``dac_span``
     - -40 C: span 17.8 and 17.7 mV, LSB 0.564 mV; 27 C: span 18.6 and 18.5 mV, LSB 0.589 mV; 125 C: span 18.4 and 18.3 mV, LSB 0.583 mV
     - ``dac_span_low`` met, ``dac_span_high`` met, ``dac_lsb`` met
   * -
     - ``startup``
     - -40 C: 0.60307 V, code 31, settled 64.2 us; 27 C: 0.60602 V, code 31, settled 60.1 us; 125 C: 0.60319 V, code 31, settled 56 us
     - ``vout`` met, ``startup_done`` met, ``startup_settle`` met
   * - ff_highrc
     - ``bias``
     - start 1.15 us, core 7.14 uA, VBE1 0.5338 V, p-source VSD 0.341 V
     - ``bias_startup`` met
   * -
     - ``bias_loop``
     - -40 C: 87 deg at 0.348 MHz; 27 C: 86.8 deg at 0.308 MHz; 125 C: 84.8 deg at 0.276 MHz
     - ``bias_loop`` met
   * -
     - ``ve_settle``
     - end-of-phase error ve1 0.0583 uV, ve8 0.021 uV
     - no row
   * -
     - ``phases``
     - non-overlap 18.1 and 18.2 ns, early phases lead 12 and 12.1 ns
     - no row
   * -
     - ``comparator``
     - -40 C: 0 wrong at 1 mV, 0 near the rails, 1.29 ns; 27 C: 0 wrong at 1 mV, 0 near the rails, 3.25 ns; 125 C: 0 wrong at 1 mV, 0 near the rails, 17.3 ns
     - ``comparator_rail`` met
   * -
     - ``stability``
     - 81.3 deg
     - ``stability`` met
   * -
     - ``dac_span``
     - -40 C: span 16.4 and 16.3 mV, LSB 0.519 mV; 27 C: span 16.7 and 16.7 mV, LSB 0.53 mV; 125 C: span 16.2 and 16.2 mV, LSB 0.514 mV
     - ``dac_span_low`` met, ``dac_span_high`` met, ``dac_lsb`` met
   * -
     - ``startup``
     - -40 C: 0.60214 V, code 31, settled 70.2 us; 27 C: 0.60292 V, code 31, settled 64.2 us; 125 C: 0.59824 V, code 31, settled 60 us
     - ``vout`` met, ``startup_done`` met, ``startup_settle`` met
   * - fast_low_supply
     - ``bias``
     - start 1.55 us, core 10.2 uA, VBE1 0.5352 V, p-source VSD 0.347 V
     - ``bias_startup`` met
   * -
     - ``bias_loop``
     - -40 C: 80.7 deg at 0.405 MHz; 27 C: 80.8 deg at 0.385 MHz; 125 C: 79.1 deg at 0.359 MHz
     - ``bias_loop`` met
   * -
     - ``ve_settle``
     - end-of-phase error ve1 0.0125 uV, ve8 0.00448 uV
     - no row
   * -
     - ``phases``
     - non-overlap 10.9 and 11 ns, early phases lead 6.39 and 6.22 ns
     - no row
   * -
     - ``comparator``
     - -40 C: 0 wrong at 1 mV, 0 near the rails, 3.21 ns; 27 C: 0 wrong at 1 mV, 0 near the rails, 3.31 ns; 125 C: 0 wrong at 1 mV, 0 near the rails, 13.2 ns
     - ``comparator_rail`` met
   * -
     - ``stability``
     - 84.6 deg
     - ``stability`` met
   * -
     - ``dac_span``
     - -40 C: span 17.9 and 17.8 mV, LSB 0.566 mV; 27 C: span 18.2 and 18.2 mV, LSB 0.577 mV; 125 C: span 18 and 18 mV, LSB 0.57 mV
     - ``dac_span_low`` met, ``dac_span_high`` met, ``dac_lsb`` met
   * -
     - ``startup``
     - -40 C: 0.60234 V, code 31, settled 64.1 us; 27 C: 0.60385 V, code 31, settled 60 us; 125 C: 0.60012 V, code 31, settled 56.1 us
     - ``vout`` met, ``startup_done`` met, ``startup_settle`` met
   * - slow_high_supply
     - ``bias``
     - start 1.13 us, core 5.9 uA, VBE1 0.8295 V, p-source VSD 0.21 V
     - ``bias_startup`` met
   * -
     - ``bias_loop``
     - -40 C: 81.9 deg at 0.332 MHz; 27 C: 83 deg at 0.299 MHz; 125 C: 82.2 deg at 0.267 MHz
     - ``bias_loop`` met
   * -
     - ``ve_settle``
     - end-of-phase error ve1 0.0968 uV, ve8 0.0305 uV
     - no row
   * -
     - ``phases``
     - non-overlap 14.3 and 14.4 ns, early phases lead 8.43 and 8.36 ns
     - no row
   * -
     - ``comparator``
     - -40 C: 0 wrong at 1 mV, 0 near the rails, 2.22 ns; 27 C: 0 wrong at 1 mV, 0 near the rails, 5.77 ns; 125 C: 0 wrong at 1 mV, 0 near the rails, 35.1 ns
     - ``comparator_rail`` met
   * -
     - ``stability``
     - 79.5 deg
     - ``stability`` met
   * -
     - ``dac_span``
     - -40 C: span 17.1 and 17.1 mV, LSB 0.542 mV; 27 C: span 17.3 and 17.2 mV, LSB 0.548 mV; 125 C: span 16.8 and 16.7 mV, LSB 0.532 mV
     - ``dac_span_low`` met, ``dac_span_high`` met, ``dac_lsb`` met
   * -
     - ``startup``
     - -40 C: 0.60412 V, code 31, settled 70.2 us; 27 C: 0.60527 V, code 31, settled 64.2 us; 125 C: 0.59798 V, code 32, settled 58.2 us
     - ``vout`` met, ``startup_done`` met, ``startup_settle`` met

Harness against the whole circuit
---------------------------------

The offset bench calibrates the whole top level from a settled supply and then
reads the residual at held codes. To check that it finds the code the circuit
finds, both were run at slow (ss, 1.4 V, -40 C) with mismatch off and an offset
planted at the OTA input (``make harness``, four runs at commit b21812d). The
whole circuit ramps its supply in 10 us and calibrates with the logic
(``startup_planted``).

.. list-table::
   :header-rows: 1

   * - Planted offset
     - Code, whole circuit
     - Code, offset bench
     - Residual at that code
   * - +10 mV
     - 49
     - 49
     - +0.238 mV
   * - -10 mV
     - 13
     - 13
     - +0.169 mV

The two agree, so the harness needed no other load.

Calibration boundary
--------------------

``make boundary`` holds code 49 and bisects a planted offset between 5 and
15 mV, to find where the calibration compare flips and where the closed-loop
residual with the half unit on crosses zero (commit b21812d).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code before the trial
     - Compare flips at
     - Closed-loop zero
     - Difference
     - Of which finite gain
   * - slow
     - 49
     - 9.5083 mV
     - 9.4764 mV
     - 0.032 mV
     - 0.019 mV
   * - slow
     - 50, stepped at the rising edge
     - 9.5309 mV
     - 9.4764 mV
     - 0.055 mV
     - 0.019 mV
   * - tt
     - 49
     - 9.3564 mV
     - 9.3221 mV
     - 0.034 mV
     - 0.010 mV
   * - tt
     - 50, stepped at the rising edge
     - 9.3741 mV
     - 9.3221 mV
     - 0.052 mV
     - 0.010 mV

The compare leans toward the lower code by about a tenth of an LSB, which is
the OTA's finite gain (the compare runs at ve1, the loop at 0.6 V) plus the
preset release, the comparator and the DAC settling after a code step. No part
was changed for it.

Earlier hand runs
-----------------

Before the OTA current, DAC reference, top-plate dummy and C2 count changed,
the first landed circuit was run by hand at the points below, with the passives
that sign-off pairs with each transistor corner. These figures belong to that
circuit and were not run again.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Points run
     - Result
   * - bias, pnp_core
     - ``bias`` (start-up after 10 us and 1 ms ramps), ``ve_settle``
     - tt 1.8 V, ss 1.4 V and ff 1.98 V, each at -40, 27 and 125 C, and ss 1.98 V -40 C, ff 1.4 V -40 C, ff 1.4 V 125 C (12 points); ``ve_settle`` at tt, slow, fast, ss 1.4 V 125 C and tt at -40 and 125 C
     - Start-up at most 4.3 us (ss, 1.4 V, -40 C). The pnp sources stay in
       saturation at ss, 1.4 V, -40 C with VBE1 at 0.830 V. ve1 and ve8 settle
       to 0.07 uV at the end of a phase.
   * - ota
     - ``stability``, ``dac_span``
     - ss 1.4 V 125 C, ff 1.4 V 125 C, ss 1.98 V -40 C
     - Phase margin at least 75.6 degrees. DC gain at least 71.9 dB at 0.5 V
       out (ff, 1.4 V, 125 C, the worst point), above the 70 dB that the
       budget takes. Trim span 17.8 to 18.6 mV.
   * - comparator
     - ``comparator`` (1 mV both ways)
     - 9 points, among them the three corners, ss 1.4 V 125 C and ff 1.4 V 125 C
     - No wrong decision. Slowest decision 27.7 ns at ss, 1.4 V, 125 C.
   * - phases
     - ``phases``
     - 9 points, among them the three corners
     - Non-overlap 11.1 to 19.5 ns, early phases lead by 6.6 to 8.7 ns, no
       level error.
   * - sc_array
     - on-resistance of the bottom-plate transmission gates passing 0.83 V
     - ss, 1.4 V, -40 C (the worst for an LVT gate at the top of the ve1 range)
     - 9.6 kOhm for C1's gate and 5.0 kOhm for C2's, 5 ns and 25 ns against
       their capacitors, well inside the 1 us phase.
   * - navrix_cal
     - ``logic`` (Icarus)
     - no corner
     - 57 cases pass.
