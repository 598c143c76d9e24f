Navrix datasheet
================

Navrix is a 0.600 V bandgap reference for the buck and LDO controllers of a
power-management chip, on SKY130 (sky130A). It runs from a 1.4 to 1.98 V supply
over -40 to 125 C and holds its output within 1.5 % of 0.600 V after its own
power-on offset calibration.

The reference is a switched-capacitor integrator. A 1:8 pnp core gives VBE1 and
ΔVBE, and each clock cycle the capacitor array adds C1·VBE1 and C2·ΔVBE onto the
summing node and takes C3·vout away. The loop settles where the two balance, so
vout = (C1·VBE1 + C2·ΔVBE)/C3, and the output rests on the ratios C1/C3 (24/49
units) and C2/C3 (227/49 units). The capacitors are lateral-flux VPP units,
strips on metal1 to metal3 tied by stacked vias under a metal4 lid, so each ratio
is set by lithography rather than by an oxide thickness. The OTA's input offset
reaches the output multiplied by the loop, so at power-on a 6-bit successive
approximation trims it with a current DAC inside the OTA. The 500 kHz clock and
the reset come from outside.

Block diagram
-------------

::

   bias ──► pnp_core ──► ve1, ve8 ──► sc_array (C1, C2, C3 and switches)
    │                                           │ ts, onto x in phase 2
    │                                           ▼
    │                                  x (summing node) ◄─── Ci ───┐
    │                                           │                  │
    └──────────────────► ota + trim DAC ◄───────┘                  │
                          ▲        │                               │
                          │        └──► vout ──┬───────────────────┘
                          │                    ├──► sh ──► vref (held on Chold)
                          │                    └──► comparator (vout against ve1)
                          │                                │ cmp
            t0..t5, half  │                                ▼
                          └─────────────────────── navrix_cal ◄── clk, rst_n
                                                     │    └──► done, sat
                                                     │ cal
                                                     ▼
                      clk ──► phases ──► p1, p1e, p2, p2e, sh, cmpclk, preset

In phase 1 (clk high) the shared top plate ts is grounded while the bottom
plates of C1, C2 and C3 sit at ve1, ve1 and ground. In phase 2 (clk low) ts
moves onto the summing node x and the bottom plates go to ground, ve8 and vout.
The charge is integrated on Ci (two cap_mim_m3_1, about 3.6 pF). vout is sampled
onto Chold (cap_mim_m3_1, about 1.8 pF) through the sh switch in phase 1 only,
because phase 2 kicks vout when C3 joins it. vref is therefore a sampled and
held node with no driver of its own in phase 2.

While cal is high, phases holds phase 1, the OTA's inverting input goes to
ground, vout is preset to ve1 while clk is low and the OTA integrates its input
error while clk is high. The comparator reads vout against ve1 on each falling
edge and navrix_cal (SystemVerilog, sky130hd) steers the trim code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd
     - supply
     - 1.4 to 1.98 V
     - Supply of the analog blocks and of the calibration logic.
   * - vss
     - supply
     - ground
     - Ground. The shields of the capacitor array and Chold return here.
   * - clk
     - input
     - digital, vdd
     - 500 kHz clock, 50 % duty cycle. It drives the two-phase generator
       (high is phase 1) and clocks navrix_cal. It must keep running while
       vref is in use, since vref is refreshed once a cycle.
   * - rst_n
     - input
     - digital, vdd
     - Active-low reset of the calibration. Assertion is asynchronous and
       restarts the calibration at once. Release is retimed by a two-stage
       synchronizer on clk.
   * - vref
     - output
     - analog
     - 0.600 V reference, held on Chold and refreshed from vout in every
       phase 1 after calibration. Capacitive load only, no DC load.
   * - done
     - output
     - digital, vdd
     - Goes high when the search and the range check are finished and the
       loop is released. It stays high until the next reset. It does not
       mean that vref has settled (see `When vref is valid`_).
   * - sat
     - output
     - digital, vdd
     - Goes high with done when the code ended at 000000 or 111111 and the
       comparator still asked to go further. The offset is then beyond the
       trim span and vref is not guaranteed. Held until the next reset.

The analog top level (``cells/navrix.sp``) also has ports that join it to
navrix_cal. They are internal nets, not pins of the IP.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Net
     - Driven by
     - Function
   * - cal
     - navrix_cal
     - High during calibration. Holds phase 1, keeps the loop open, presets
       vout to ve1 and clocks the comparator.
   * - t0..t5
     - navrix_cal
     - Trim code of the OTA's current DAC, t5 the MSB. Reset value 100000.
   * - half
     - navrix_cal
     - Half-LSB trim unit, on during calibration only, which centres the
       residual within half a step.
   * - cmp
     - comparator
     - Decision on the falling edge of clk, high when the code should rise.

Operating conditions
Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply voltage, vdd
     - 1.4
     - 1.8
     - 1.98
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Clock frequency, clk
     -
     - 500
     -
     - kHz
     - The only frequency characterised. The phase timing and the bias wait
       of the calibration are set for it.
   * - Clock duty cycle
     -
     - 50
     -
     - \%
     - Characterised with 5 ns edges from a 1 kOhm source.
   * - Supply ramp time
     - 10
     -
     - 1000
     - us
     - The start-up figures are for a 10 us ramp. The bias start-up is
       checked on 10 us and 1 ms ramps.
   * - rst_n low after the end of the supply ramp
     -
     - 2
     -
     - us
     - In the benches the clock runs from the end of the ramp.
   * - Load capacitance on vref
     - 0.2
     - 5
     - 50
     - pF
     - To vss. The load rows of the table below are met at both ends.
   * - DC load current from vref
     -
     -
     - 0
     - nA
     - vref takes no DC load (see `Load on vref`_).

Electrical characteristics
--------------------------

Unless a row says otherwise, each figure comes from the clean-clone CI run of
commit 4eb6409 (``signoff run`` of ``signoff/navrix.toml`` and
``signoff/sc_array.toml``), with a 500 kHz clock, a 10 us supply ramp, rst_n
released 2 us after the ramp and 5 pF on vref. The corners are tt (tt, 1.8 V,
27 C), slow (ss, 1.4 V, -40 C, resistors and capacitors high) and fast (ff,
1.98 V, 125 C, resistors and capacitors low). Min and Max are the least and
greatest figure over the corners, temperatures and samples of the row, and Typ
is the figure at tt. Limit is the specification's, or the project's own where
the specification sets none.

The Source column says what was simulated. *Extracted* is the capacitor array
and its switches as extracted from the drawn layout, with the other blocks from
their schematics. *Schematic* is a bench that holds no array. *Model* is the
behavioural model, fitted from block simulations of the same run, with C1/C3 and
C2/C3 read from the extracted netlist. *Layout* is the drawn array alone.

.. list-table::
   :header-rows: 1
   :widths: 24 24 8 8 8 6 12 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - **Output**
     -
     -
     -
     -
     -
     -
     -
   * - Output voltage, vref, mean
     - after calibration, three corners at -40, 27 and 125 C
     - 0.59605
     - 0.60493
     - 0.60514
     - V
     - 0.591 to 0.609
     - extracted
   * - vref at any instant once settled
     - ripple included, three corners at -40, 27 and 125 C
     - 0.59582
     -
     - 0.60557
     - V
     - 0.591 to 0.609
     - extracted
   * - Temperature coefficient, box method
     - tt, -40 to 125 C, code found at 27 C held
     -
     - 45.73
     -
     - ppm/C
     - at most 60
     - extracted
   * - Line regulation
     - vdd from 1.4 to 1.98 V, code found at 1.4 V held, read once settled
     - 0.747
     - 0.875
     - 2.17
     - mV
     - at most 2, not met at slow
     - extracted
   * - vref ripple, peak to peak
     - clock running, settled, three corners at -40, 27 and 125 C
     - 0.43
     - 0.59
     - 0.71
     - mV
     -
     - extracted
   * - vref step as sh closes
     - settled, three corners at -40, 27 and 125 C
     - 0.30
     - 0.49
     - 0.63
     - mV
     -
     - extracted
   * - vref deviation, 20 mV supply ripple
     - tt, code 31 held, 1 kHz to 2 MHz except 490 and 510 kHz
     - 0.56
     -
     - 2.42
     - mV
     -
     - ``make psr``, extracted
   * - vref under 20 mV supply ripple at 490 and 510 kHz
     - tt, code 31 held
     - 0.60006
     -
     - 0.60994
     - V
     - 0.591 to 0.609, not met
     - ``make psr``, extracted
   * - **Load**
     -
     -
     -
     -
     -
     -
     -
   * - Output voltage, vref, mean
     - 0.2 and 50 pF on vref, three corners
     - 0.59587
     -
     - 0.60503
     - V
     - 0.591 to 0.609
     - extracted
   * - vref at any instant once settled
     - 0.2 and 50 pF on vref, three corners
     - 0.59516
     -
     - 0.60573
     - V
     - 0.591 to 0.609
     - extracted
   * - vref ripple, peak to peak
     - 0.2 pF / 50 pF on vref, worst corner
     -
     -
     - 1.75 / 0.26
     - mV
     -
     - extracted
   * - vref step as sh closes
     - 0.2 pF / 50 pF on vref, worst corner
     -
     -
     - 1.34 / 0.09
     - mV
     -
     - extracted
   * - vref within 1 % of its final value
     - 0.2 and 50 pF on vref, from the end of the ramp
     - 60.02
     -
     - 80.45
     - us
     - at most 100
     - extracted
   * - OTA loop phase margin
     - 0.2 and 50 pF on vref, three corners
     - 62.42
     -
     - 87.90
     - deg
     - at least 45
     - extracted
   * - **Start-up**
     -
     -
     -
     -
     -
     -
     -
   * - done high, from the end of the supply ramp
     - three corners
     - 38.005
     -
     - 38.006
     - us
     - at most 100
     - extracted
   * - vref within 1 % of its final value, from the end of the supply ramp
     - three corners
     - 60.02
     - 66.25
     - 76.54
     - us
     - at most 100
     - extracted
   * - vref distance from its final value when done rises
     - three corners at -40, 27 and 125 C
     - 60.3
     - 109.8
     - 228.4
     - mV
     -
     - extracted
   * - Bias current within 5 % of its final value
     - worse of a 10 us and a 1 ms ramp, three corners
     - 0.51
     -
     - 3.73
     - us
     - at most 20
     - schematic
   * - **Calibration**
     -
     -
     -
     -
     -
     -
     -
   * - OTA input offset before calibration
     - 20 mismatch samples at each corner
     - -2.690
     -
     - 1.224
     - mV
     - reported only
     - extracted
   * - Residual OTA input offset, magnitude
     - 20 mismatch samples at each corner
     - 0.002
     -
     - 0.354
     - mV
     - at most 0.6
     - extracted
   * - Residual OTA input offset, planted offsets
     - +-10 mV and +-0.1 mV planted, three corners
     - 0.029
     -
     - 0.238
     - mV
     - at most 0.6
     - extracted
   * - sat raised beyond the trim span
     - +-25 mV planted, three corners
     - 1
     -
     - 1
     -
     - at least 1
     - extracted
   * - Residual offset at the other end of the temperature range
     - code found at -40 C read at 125 C and the reverse, +-10 mV planted,
       three corners
     - 0.011
     -
     - 0.662
     - mV
     - at most 0.6, not met at fast
     - extracted
   * - Trim reach below and above mid-scale, input-referred
     - codes 0 and 63, three corners at -40, 27 and 125 C
     - 16.71
     -
     - 17.86
     - mV
     - 16 to 19
     - schematic
   * - Trim step, input-referred
     - three corners at -40, 27 and 125 C
     - 0.531
     -
     - 0.566
     - mV
     - 0.51 to 0.6
     - schematic
   * - Trim step error, largest
     - three corners at -40, 27 and 125 C
     -
     -
     - 0.14
     - LSB
     -
     - schematic
   * - **Supply and loops**
     -
     -
     -
     -
     -
     -
     -
   * - Supply current after calibration
     - clock running, without the calibration logic, three corners at -40,
       27 and 125 C
     - 23.54
     - 30.56
     - 43.17
     - uA
     - at most 40 at tt
     - extracted
   * - OTA loop phase margin
     - worse of the hold and transfer phases, 5 pF, three corners
     - 81.27
     - 81.27
     - 87.90
     - deg
     - at least 45
     - extracted
   * - Bias follower loop phase margin
     - three corners at -40, 27 and 125 C
     - 79.87
     -
     - 82.00
     - deg
     - at least 45
     - schematic
   * - **Model and yield**
     -
     -
     -
     -
     -
     -
     -
   * - Model against transistors, output
     - -40, 27 and 125 C at each corner, largest difference
     - 1.069
     -
     - 1.644
     - mV
     - at most 2
     - model against extracted
   * - Share of 2000 mismatch samples within 2 % of 0.600 V
     - slow (1.4 V, -40 C)
     -
     - 100
     -
     - \%
     - at least 99
     - model
   * - Spread of C1/C3, one sigma
     - kit VPP mismatch scaled to the extracted plates, three corners
     - 0.049
     - 0.054
     - 0.059
     - \%
     -
     - model
   * - Spread of C2/C3, one sigma
     - as above
     - 0.031
     - 0.034
     - 0.038
     - \%
     -
     - model
   * - **Calibration logic**
     -
     -
     -
     -
     -
     -
     -
   * - Setup slack
     - 500 kHz, slow and fast Liberty, 5 % derate, routed
     - 19.988
     -
     -
     - ns
     - at least 0
     - OpenROAD flow, sky130hd
   * - Hold slack
     - 500 kHz, slow and fast Liberty, 5 % derate, routed
     - 0.171
     -
     -
     - ns
     - at least 0
     - OpenROAD flow, sky130hd
   * - **Capacitor array**
     -
     -
     -
     -
     -
     -
     -
   * - C1, C2, C3, plate to ts
     - extracted
     -
     - 422.2, 3985.6, 860.6
     -
     - fF
     -
     - layout
   * - C1/C3 against 24/49
     - extracted
     -
     - +0.176
     -
     - \%
     - -0.5 to 0.5
     - layout
   * - C2/C3 against 227/49
     - extracted
     -
     - -0.026
     -
     - \%
     - -0.5 to 0.5
     - layout
   * - **Stretch targets**
     -
     -
     -
     -
     -
     -
     -
   * - Temperature coefficient, box method
     - tt, -40 to 125 C, code found at 27 C held
     -
     - 45.73
     -
     - ppm/C
     - at most 30, not met
     - extracted
   * - Integrated kT/C output noise, an estimate from .noise
     - tt, .noise in each phase
     -
     - 347
     -
     - uVrms
     - at most 50, not met
     - extracted
   * - Array area over cap_mim_m3_1 of the same value
     - bounding boxes
     -
     - 12.05
     -
     -
     - at most 1, not met
     - layout

The rows on supply ripple come from ``make psr`` on the circuit of commit
4eb6409, outside CI. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the kT/C row is an estimate from a .noise run in each
phase, not a measurement of the clocked circuit (the model bench of the same
run prints 295 uVrms at slow and 514 uVrms at fast for the same estimate). The supply current
does not include the calibration logic, which runs in Icarus in every bench;
the specification bounds it at tt alone. The yield and the capacitor spreads
are the model's: its VBE1 and dVBE spread comes from 20 copies of the
bias and pnp core with the kit's mismatch on (seed 4242, -40 C), its residual
offset is uniform within half the trim LSB of its core run at -40 C, and each
capacitor's spread is scaled from 1000 copies of the kit's
sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1 with its mismatch on
(seed 7001) by the kit's own area law. The kit has no cell like the drawn unit,
so the area law applied to it is an assumption. Each of these runs is named in
the model bench's log (``spread ...`` lines). The datasheet gives no one-sigma
output spread. The model's comes from its VBE1, dVBE, residual and capacitor
terms alone, and whole-circuit mismatch samples at slow on the extracted array
(the run described in commit 154d137, outside CI) spread wider than it, so it
is no bound on the part's spread.

The line regulation misses at slow. The bench reads the 1.98 V level 100 us
after the supply rises, once vref has settled. Read 50 us after the rise, as
the bench did until this run, the same circuit gave 1.65 mV. The rows run
without mismatch, at codes 31 and 32. The trim span shrinks by 3 to 4.6 % at
1.98 V (``make ota_supply``), so a part whose calibration found a code far from
mid-scale sees more line regulation than the table gives.

Calibration sequence
--------------------

The table follows ``logic/navrix_cal.sv`` with the clock of the benches, whose
first rising edge is at the end of the supply ramp, and rst_n released 2 us
later. Times are from the end of the ramp.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 58

   * - Step
     - Cycles
     - Ends at (us)
     - What happens
   * - Reset
     -
     - 2
     - rst_n is low. cal and half are high, the code is 100000, done and
       sat are low. The bias and the pnp core start with the supply.
   * - Wait
     - 11
     - 24
     - The logic counts 12 rising edges from the release, the first two in
       the reset synchronizer. The wait covers the bias start-up.
   * - Search
     - 6
     - 36
     - One bit a cycle from t5. The code is set on a rising edge, the OTA
       integrates while clk is high, the comparator decides on the falling
       edge, and the next rising edge keeps the bit if cmp is high.
   * - Range check
     - 1
     - 38
     - At code 000000 or 111111 the comparator is read once more with the
       half unit turned toward that end, and sat rises if it still asks to
       go further.
   * - Release
     -
     - 38
     - cal and half fall and done rises on the same edge. The two-phase
       clock starts, sh closes in every phase 1 and the loop settles from
       ve1.
   * - vref within 1 %
     -
     - 60 to 77
     - From the start-up rows above, 80 us at most with 50 pF on vref.

Load on vref
------------

vref is the top of Chold, connected to the OTA output through the sh switch
in phase 1 and left floating in phase 2. It drives a capacitive load from
0.2 pF (a gate on a short wire) to 50 pF, and the load rows hold at both ends.
A smaller load sees more of the sh switch's charge as ripple (1.75 mV peak to
peak with 0.2 pF), and a larger one settles later (80.45 us with 50 pF at
slow).

vref takes no DC load. A current drawn from it drains Chold and the load
between refreshes, so vref sags in every phase 2 and its mean falls.
``make load_dc`` runs the start-up bench at tt with a DC current drawn from
vref:

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 16 16 20

   * - Load (pF)
     - DC current (nA)
     - vref, mean (V)
     - Change (mV)
     - Ripple (mV)
     - Step as sh closes (mV)
   * - 0.2
     - 1
     - 0.60457
     - -0.15
     - 1.91
     - 1.65
   * - 0.2
     - 10
     - 0.60318
     - -1.54
     - 6.32
     - 6.07
   * - 0.2
     - 100
     - 0.58938
     - -15.34
     - 52.39
     - 52.09
   * - 5
     - 1
     - 0.60486
     - -0.07
     - 0.68
     - 0.58
   * - 5
     - 10
     - 0.60427
     - -0.66
     - 1.85
     - 1.72
   * - 5
     - 100
     - 0.59840
     - -6.52
     - 15.23
     - 14.07
   * - 50
     - 1
     - 0.60500
     - -0.04
     - 0.14
     - 0.10
   * - 50
     - 10
     - 0.60466
     - -0.37
     - 0.26
     - 0.17
   * - 50
     - 100
     - 0.60126
     - -3.77
     - 2.04
     - 0.87

The change is against the same load with no current (0.60472, 0.60493 and
0.60503 V with 0.2, 5 and 50 pF, CI run of commit 4eb6409). At 100 nA with
0.2 or 5 pF the ripple is larger than the 1 % band, so vref never settles
within it. The record was made with ``make load_dc`` on commit 4eb6409.

A switched-capacitor input that samples vref and is discharged between samples
is a DC load of vref times its capacitance times its sampling rate (1 pF at
500 kHz draws 0.3 uA), so it must be buffered by the user. The IP has no
buffer.

Area
----

The capacitor array is 18 by 18 VPP units in a ring of dummies, with 24 units
of C1, 227 of C2, 49 of C3 and 24 spares. With the ring, the metal5 straps and
the buses it takes 35188 um2, against 2920 um2 for one cap_mim_m3_1 of the same
5.27 pF drawn by the kit's generator, 12.05 times as much (layout, CI run of
commit 4eb6409). The ratios rest on lithography rather than on the MIM oxide,
and the vss shields that keep the plates of different capacitors apart take
much of the area.

Integration notes
-----------------

Clock and reset
~~~~~~~~~~~~~~~

The clock must run through the calibration and for as long as vref is used,
because vref is refreshed from the loop once a cycle and holds on Chold and the
load between refreshes. rst_n must stay low until vdd is within its range. The
benches release it 2 us after the end of the ramp, and the wait that follows
covers the bias start-up. The IP calibrates only after a reset, so the code
found at power-on is kept over temperature and supply. A later reset restarts
the calibration at once and drives vref toward VBE1 during the search, so it
should not be asserted while a controller regulates from vref.

When vref is valid
~~~~~~~~~~~~~~~~~~

done rises before vref is within 1 % of its final value. During the search sh
follows the preset, so vref is driven to VBE1 with vout (about 0.83 V at -40 C
and 0.54 V at 125 C), and when done rises vref is still 60 to 228 mV from its
final value. A controller should wait 100 us from the end of the supply ramp,
which covers the 80.45 us of the slowest case in the table, rather than start
on done.

Supply ripple and steps
~~~~~~~~~~~~~~~~~~~~~~~

Ripple near odd harmonics of the clock reaches the output. ve1 is read at the
end of phase 1 and ve8 at the end of phase 2, so a current ripple in the pnp
sources near 500 kHz adds in dVBE. With 20 mV of ripple at 490 or 510 kHz,
vref swings 9.9 mV peak to peak and leaves the window. The record does not
include 1.5 MHz, where the same path is expected. Ripple near these frequencies
must be kept off vdd. A supply step also moves vref. The 0.58 V rise in 5 us of
the line-regulation bench takes vref down by up to 30 mV (5 %), and vref is
back within 1 mV of its settled level about 40 us later (line-regulation
plot). No row bounds this yet.

Open items
~~~~~~~~~~

The items below are open in ``signoff/pending``:

- Line regulation at slow, 2.17 mV against 2 mV.
- A code found at -40 C and read at 125 C, with -10 mV planted at fast, leaves
  0.662 mV against 0.6 mV. A part calibrated cold and run hot can carry this
  residual.
- Ripple at 490 and 510 kHz, above.
- done before vref is valid, and the supply step, above.
- The summing node's DC loop gain at fast is 45.8 dB against 81 dB at tt and
  slow, and its cause is not confirmed.
- The model meets its agreement row with the circuit's code at a tie. At its
  own code its error reaches 4.62 mV at tt (``model.error_own_code_mv``).
- The array is about 0.9 metal4, and the kit's density deck flags m4.pd.1d on
  it. The lids and bands are not slotted.
- LVS holds no capacitor, so a unit strapped to the wrong plate is seen only
  by the ratio rows, and one missing C2 unit is within them.

Plots
-----

.. figure:: vref_temperature.png

   vref against temperature at each corner, calibrated at each temperature,
   with the code found at 27 C held at tt and the behavioural model beside
   them. Generated by doc/plots.py from the clean-clone CI run of commit
   4eb6409.

.. figure:: startup.png

   Start-up at tt (1.8 V, 27 C): vdd, vout, vref, cal, done and the trim code
   from the beginning of the supply ramp. Generated by doc/plots.py from the
   clean-clone CI run of commit 4eb6409.

.. figure:: offset_calibration.png

   OTA input offset after calibration against the offset before it, for the
   20 mismatch samples of each corner. Generated by doc/plots.py from the
   clean-clone CI run of commit 4eb6409.

.. figure:: dac_transfer.png

   Input-referred offset of the trim DAC against the code, and the error of
   each step in LSB, at each corner at -40, 27 and 125 C. Generated by
   doc/plots.py from the clean-clone CI run of commit 4eb6409.

.. figure:: line_regulation.png

   vdd stepping from 1.4 to 1.98 V after calibration, and vref's change from
   its level at 1.4 V, at each corner, with the windows that the bench reads.
   Generated by doc/plots.py from the clean-clone CI run of commit 4eb6409.

.. figure:: supply_rejection.png

   vref under 20 mV of supply ripple at tt with the code held, against the
   ripple frequency: largest deviation, peak to peak and mean shift.
   Generated by doc/plots.py from ``make psr`` on the circuit of commit
   4eb6409.

.. figure:: array_layout.png

   The drawn capacitor array and its switch bank. Generated by doc/plots.py
   from ``make layout`` in the clean-clone CI run of commit 4eb6409.
