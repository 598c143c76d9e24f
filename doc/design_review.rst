Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and who worked concrete cases through it by hand. A
second reading of the plan added the cases S1 to S3. Each finding below has its
fix and the test or run that covers it. Where that run does not exist yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration read an open-loop OTA output loaded by about 10 pF, which
       moves a few mV in a microsecond. With a +10 mV offset at tt the search
       ended at 000000 with a false ``sat``.
     - serious
     - In calibration the OTA's inverting input goes to ground and Ci floats.
       vout is preset to ve1 while clk is low and integrates while clk is
       high (about 0.4 pF of load), and the comparator fires on the falling
       edge.
     - Row ``offset`` (20 samples a corner); row ``offset_planted``
       (+-10 mV and +-0.1 mV planted at the OTA input) and row
       ``offset_saturates`` (+-25 mV) on the offset bench
   * - R2
     - A half-LSB current left on after the search shifts every level, so the
       residual spans a whole step; with a span that follows gm the LSB
       reaches 0.87 mV at 125 C.
     - serious
     - The half-LSB unit is on only while ``cal`` is high. The span must stay
       within 16 to 19 mV at every corner and temperature.
     - Row ``offset``; rows ``dac_span_low``, ``dac_span_high`` and
       ``dac_lsb`` at -40, 27 and 125 C
   * - R3
     - Counts 24:270:50 give 0.632 V and about 220 ppm/C with the kit's pnp.
     - serious
     - C1/C3 = 24/49, C2 near 230 units, fixed from the first temperature
       sweep at tt, and set to 227 once the systematic errors of cases D3
       and D4 were removed.
     - Rows ``vout_typical``, ``vout``, ``tc``; the ``tempco`` bench
   * - R4
     - Nothing drove the comparator clock or ``calb``.
     - serious
     - ``phases`` makes ``cmpclk`` (cal and not clk), ``calb``, ``preset`` and
       ``presetb`` from its own gates.
     - Row ``startup_done``; row ``offset``
   * - R5
     - The output error budget did not close (9.8 mV of 9 mV).
     - serious
     - Residual within half an LSB, curvature centred by C2, budget restated
       at 7.2 mV worst case.
     - Row ``vout`` at three corners and three temperatures; row ``yield``
       (model, not built yet)
   * - R6
     - The start-up table summed to 86 us and its wait did not cover the
       bias start-up.
     - minor
     - 12-cycle wait, loop starts from ve1, total about 74 us.
     - Rows ``startup_done``, ``startup_settle``, ``bias_startup``
   * - R7
     - The range check at 111111 repeated the bit-0 comparison.
     - minor
     - One more compare at the end codes with the half unit turned toward
       that end. The OTA's half unit only pushes the output up, so at
       111111 the compare runs with the unit off, and ``sat`` is raised for
       offsets within the last half LSB too.
     - Logic testbench (``logic/tb_navrix_cal.sv``)
   * - R8
     - An LVT transmission gate passing 0.83 V at ss, 1.4 V, -40 C has little
       overdrive.
     - minor
     - Wide LVT gates in ``sc_array``.
     - Row ``vout`` at the slow corner; crossing runs (not yet run)
   * - R9
     - An error on ve1 or ve8 reaches the output about 5.9 times, so they
       must settle to 10 uV.
     - minor
     - 4 uA a branch.
     - ``ve_settle`` bench at the slow corner
   * - R10
     - The OTA offset shift with supply is 1.0 mV at the output.
     - minor
     - Budget restated.
     - Row ``linereg``
   * - R11
     - A slower loop cannot reach the 50 uV kT/C stretch row within the
       start-up limit.
     - minor
     - None. The stretch row needs a larger unit.
     - Stretch row ``noise_stretch``
   * - R12
     - A trim that follows gm drifts with temperature against a threshold
       offset.
     - minor
     - The temperature-stable span of R2.
     - ``tempco`` bench, which keeps the 27 C code
   * - S1
     - A part calibrated at -40 C with a 10 mV offset, then heated to 125 C,
       sees its trim grow from 10 to 11.9 mV if the span drifts from 16 to
       19 mV. That is 11.6 mV at the output. No bench calibrates at one
       temperature and checks at the other with a planted offset.
     - serious
     - A span that holds over temperature (S2); a bench with planted
       offsets of +-10 mV that calibrates at one end of the range and reads
       the residual offset at the other with the code held.
     - Row ``trim_drift`` (``navrix/held_code.py``), residual at most
       0.6 mV. It reads the OTA's residual, not vref; vref follows it by
       the factor 6.2.
   * - S2
     - A DAC unit mirrored from the beta multiplier, divided by a
       weak-inversion gm, follows kT/q and grows 1.7 times over the range,
       outside the 16 to 19 mV window.
     - serious
     - The DAC reference mixes a bias-tracking current with an LVT
       gate-source voltage across 560 kOhm, which falls with temperature.
       The span stays between 17.2 and 18.6 mV over corners and
       temperature in the OTA's own runs.
     - Rows ``dac_span_low``, ``dac_span_high`` and ``dac_lsb`` at -40, 27
       and 125 C at every corner
   * - S3
     - Metal5 bottom-plate straps over the array face ``ts`` strips, adding
       about 8% to C1 through the metal4 to metal5 oxide.
     - serious
     - Under every strap, the unit's ``ts`` strips are covered by a metal4
       shield tied to that unit's own bottom plate; strap-to-``ts``
       coupling is checked on one unit first. As drawn, the shield is a
       lid over the whole unit and a metal3 guard on vss lies under the
       gap between the lids of two rows (design notes, "Straps coupled to
       the top plate").
     - Rows ``ratio_c1_c3`` and ``ratio_c2_c3`` of ``signoff/sc_array.toml``
       on the extracted array

Review of the first landed circuit
----------------------------------

The landed netlists, waveforms and runs were read, and the suspect loops were
run on their own. Each finding below is a failing case of the landed circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The offset bench read the residual through a servo on the OTA input
       that saw about 50 fF on vout in phase 2. At ss, -40 C, code 49 and
       +10 mV planted its crossover sat near 15 MHz with -15 degrees of
       margin, and it printed 1.09 mV where an operating point gives
       0.12 mV. The rows ``offset``, ``offset_planted`` and ``trim_drift``
       rested on it.
     - serious
     - The offset bench calibrates the whole top level with the logic and
       then reads each code from an operating point in the same ngspice
       process, so the mismatch draw is the calibration's own. The code is
       held by sources, ``x`` is tied to 0 V and vout is brought to 0.6 V.
       An operating point has no loop dynamics to be stable. At slow, code
       49, +10 mV planted, the read gives -0.095 mV and the running loop
       with the same code averages -0.091 mV late in phase 1. The search
       keeps the nearest code, so the earlier "one code high" was the
       servo's ringing.
     - ``offset_loop`` record (``make offset_loop``); rows ``offset``,
       ``offset_planted``, ``offset_saturates`` and ``trim_drift`` at tt,
       slow and fast; ``make boundary`` and ``make harness`` records
   * - D2
     - The loop restarted from about 0 V after calibration. ``x`` floated
       near ve1 on Ci and vref sat at 0 V with ``sh`` open, so when ``cal``
       fell the integrator started near 0 V, and at tt vref reached 1 % only
       36 us after ``done``.
     - serious
     - ``x`` is grounded during every preset (``xxg`` in ``sc_array``), so
       Ci holds ve1 when the loop is released, and ``sh`` follows ``preset``
       while calibrating, so vref and its load sit at ve1 too. At tt the
       settling time fell from 74 to 62 us after the end of the ramp. The
       line regulation bench reads its windows at 130 to 140 us and 195 to
       205 us, past the settling at slow.
     - Row ``startup_settle``; ``startup.done_error_mv`` prints vref's
       distance from its final value when ``done`` rises; ``phases``
       bench checks ``sh`` high during a preset
   * - D3
     - The dummy on ``x`` cancelled nothing, since it returned to ``x``
       exactly what it took. The share of xts2's channel charge that went
       to ``ts`` was grounded in phase 1, so each cycle left about -2 fC on
       the integrator at slow, different at 1.4 and 1.98 V.
     - serious
     - The half-size dummy sits on ``ts``. Held-code runs at slow gave
       -1.45 and -2.35 fC with the dummy on ``x``, -1.38 and -2.32 fC
       without it, and -0.06 and -0.08 fC with it on ``ts``.
     - ``linereg_held`` record (switch charge term at both supplies); row
       ``linereg``
   * - D4
     - Phase 2 did not settle at slow. When p2 rises, C3's bottom plate
       joins vout and the OTA slews, then settles with about 195 ns at
       1.4 V, so x ended phase 2 some -0.3 mV from its static value at
       1.4 V and -0.1 mV at 1.98 V. ``stability`` used stale capacitor
       values and a 2 kOhm stand-in for ``sh``.
     - serious
     - The OTA runs at 1.5 times the current (tail 9 p-units, folding
       sinks 13 a side), with the DAC reference reworked to keep the trim
       span and its temperature tracking. The settling term fell from -313 and -95 uV to -77 and
       -14 uV. ``stability`` now uses the real switches, the generated
       capacitor cell and the pnp core.
     - ``linereg_held`` record (v(x) 2 ns before each fall of p2e, and the
       settling term); rows ``linereg``, ``stability``, ``dac_span``,
       ``dac_lsb``
   * - D5
     - The 20 samples of row ``offset`` ran at tt alone, because a row with
       samples and no corners samples the typical corner only.
     - serious
     - The row lists tt, slow and fast, 20 samples at each.
     - Row ``offset``

Review of the drawn array
-------------------------

The first drawn array (VPP units with top-plate strips at their edges and
a metal4 lid, no shields between plates) was read by a reviewer who had no
part in it, with the script, the switch schematic, the layout notes and the
ratio bench. The reviewer built and extracted the layout in a folder of its
own and ran the held-code line regulation on copies of the netlist. Each
finding below is a failing case of that array.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The extraction added b2 to b3 604 fF, b2 to vss 1032 fF and b3 to
       vss 202 fF. Held-code line regulation at slow, 1.4 to 1.98 V:
       1.227 mV with the schematic estimate, 4.384 mV with the extracted
       plate couplings added, 4.982 mV with the whole extraction.
     - serious
     - vss shields between the plates (walls, bands under the straps,
       stubs between strip ends) and b2 switches twice as wide, so that
       C2 and its shields settle to ve8 at ss, 1.4 V, -40 C (design
       notes, "Plates coupled to each other")
     - Row ``linereg`` on the extracted array
   * - L2
     - The 12 spares above the centre carried top-plate strips that led
       nowhere, 248 fF of ts to vss, and ts to vss alone adds 0.5 mV to
       the held-code line regulation.
     - minor
     - Those spares are dummies.
     - Row ``linereg``
   * - L3
     - The model's gain of a summing-node offset was (C1 + C2 + C3)/C3 =
       6.12 where the extracted top plate gives 7.64.
     - minor
     - The model counts the whole top plate (``Ratios.other``).
     - ``tests/test_model.py``; rows ``model_agreement``, ``yield``
   * - L4
     - C1/C3 reads +0.12 %, nearly all of it from the top-level jogs,
       where the b1 jog runs 87 um beside the ts bus; the array alone
       reads +0.001 %.
     - minor
     - None within the 0.5 % rows; the design notes say which figure is
       the array's alone.
     - Rows ``ratio_c1_c3``, ``ratio_c2_c3``
   * - L5
     - LVS holds no capacitor, so a C2 unit without its via4 still
       matches, and its ratio reads -0.45 %, inside the 0.5 % rows.
     - minor
     - Not built: a check of each plate's unit count. Listed in
       ``signoff/pending`` (``plate_count_check``).
     - None yet
   * - L6
     - The kit's density deck flags m4.pd.1d on the block (metal4 clear
       area 0.367 against 0.40), and signoff runs no density rule on it.
     - serious
     - Not built: slotting the lids and bands. Listed in
       ``signoff/pending`` (``metal4_density``).
     - None yet
   * - L7
     - The unit departs from metal1 to metal4 strips: 12.7 % of its value
       rests on the metal3 to metal4 oxide, the same in every unit.
     - minor
     - Recorded with its reason (design notes, "Straps coupled to the
       top plate").
     - ``tests/test_vpp.py``
   * - L8
     - The plate meter of the noise and held-code benches stepped ts to
       -1 V, which turned the ts switches on, and read 9.94 pF for a
       6.70 pF plate.
     - minor
     - ts steps to +1 V.
     - ``benches/plates.inc``

Review of the drawn array and the extracted reference
-----------------------------------------------------

The netlists, the layout script, the extracted array and the logs of a
clean-clone CI run were read, and held-code cases were run on copies of that
run's decks at slow and tt. No fault was found in the drawn array itself. Each
finding below is a failing case of the extracted reference.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``done`` rises while vref is 60 to 228 mV from its final value,
       because ``sh`` follows the preset and drives vref to VBE1 during
       calibration.
     - serious
     - Not built. The datasheet tells users to wait for the settling time,
       not for ``done``.
     - ``signoff/pending`` (``done_before_vref_good``);
       ``startup.done_error_mv``
   * - E2
     - A 0.58 V supply step moves vref by up to 4.6 % for about 20 us
       through the input pair's wells.
     - serious
     - Not built.
     - ``signoff/pending`` (``supply_step``)
   * - E3
     - Supply ripple near odd clock harmonics reaches dVBE, 5.1 mV at 490
       and 510 kHz for 20 mV.
     - serious
     - Not mended after three attempts.
     - ``make psr`` on the extracted array; ``signoff/pending``
       (``psr_clock_ripple``)
   * - E4
     - The trim step drifts with temperature in a direction that follows
       the MOS corner, which leaves ``trim_drift`` missed.
     - serious
     - Not built.
     - Row ``trim_drift``, open in ``signoff/pending``
   * - E5
     - The model meets its agreement row partly through its tie rule and its
       injection fit at the corner's own temperature.
     - serious
     - Not built. The error at the model's own code is printed beside the
       row.
     - ``model.error_own_code_mv``; ``signoff/pending``
       (``model_own_code``)
   * - E6
     - vref is a held node with no drive, so a switched-capacitor or
       resistive load pulls its mean down.
     - minor
     - The datasheet states the load range (0.2 to 50 pF) and that vref
       takes no DC load.
     - Rows ``load_vout``, ``load_peak_high``, ``load_peak_low``,
       ``load_settle`` and ``stability_load``; ``make load_dc``
   * - E7
     - vout at tt is 4.9 mV above 0.600 V and the temperature curve peaks
       near 10 C.
     - minor
     - Not built.
     - ``signoff/pending`` (``output_centring``)
   * - E8
     - The records outside CI were not rerun on the extracted array.
     - minor
     - ``make psr`` and ``make linereg_held`` are rerun; the others
       are not.
     - ``signoff/pending`` (``records_on_extracted``)
   * - E9
     - The summing node's DC loop gain falls to 45.8 dB at fast.
     - serious if confirmed
     - Not built.
     - ``signoff/pending`` (``stability_gain_fast``)
   * - E10
     - Whole-circuit mismatch samples at slow, extracted array, spread
       wider than the datasheet's model-only one-sigma output spread.
     - minor
     - Row withdrawn; the yield row stays.
     - None; ``make mismatch`` has five samples.
