# Navrix

Navrix is a 0.600 V switched-capacitor bandgap reference for the buck and LDO
controllers of a power-management chip, on SKY130 (sky130A), for a 1.4 to
1.98 V supply and -40 to 125 C. A switched-capacitor integrator adds
C1·VBE1 and C2·ΔVBE from a 1:8 pnp core and balances the sum against
C3·Vout, so the output rests on the ratios of lateral-flux VPP capacitors
(strips on metal1 to metal3 tied by stacked vias, under a metal4 lid on the bottom plate).
The array and its switches are drawn and extracted. A 6-bit successive-approximation
calibration trims the OTA's offset at power-on. The 500 kHz clock and the reset
come from outside.

```
          clk 500 kHz ─► phases ─► p1, p1e, p2, p2e, sh, cmpclk, preset
 bias ──► pnp_core ──► ve1, ve8 ──► sc_array (C1, C2, C3 + switches) ──► ts ─┐
  │                                                                          ▼
  └──────────────────────────────► ota + trim DAC ◄── x (summing node) ◄── Ci ── vout ──► sh ──► vref
                                        ▲   │                                   Chold ─┘
                                 trim[5:0]  └─► vout ─► comparator (vs ve1) ─► navrix_cal (SystemVerilog)
```

## Results

The table is `spec/table.md` of the whole sign-off run made with `.ci/run` on a clean clone of
commit e286931 on 2026-12-25 (`signoff run signoff/navrix.toml`). Every bench that holds the
capacitor array simulates it as extracted from the drawn layout (`layout/sc_array.tcl`); the
other blocks are simulated from their SPICE. signoff's Status column says "on the schematic"
whenever any block of a bench is simulated from SPICE, so the Array column says which rows ran the
extracted array. The model rows come from the behavioural model, fitted at each corner from block
simulations of the same run, with C1/C3 and C2/C3 read from the extracted netlist. The corners are
tt (tt, 1.8 V, 27 C), slow (ss, 1.4 V, -40 C, res and cap high) and fast (ff, 1.98 V, 125 C, res
and cap low). The row `offset` ran 20 mismatch samples at each of the three corners, 60 in all.
Stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Array |
|---|---|---|---|---|---|---|---|---|
| output after calibration, whole circuit, typical corner alone | at least 0.591, at most 0.609 | 0.60492 | V | tt | 0.60492 | 0.60492 | met on the schematic | extracted |
| output within 1.5% of 0.600 V after calibration, whole circuit, every corner and temperature | at least 0.591, at most 0.609 | 0.60515 | V | fast temp=27 | 0.59606 | 0.60515 | met on the schematic | extracted |
| done raised, from the end of a 10 us supply ramp | at most 100 | 38.006 | us | slow | 38.005 | 38.006 | met on the schematic | extracted |
| output within 1% of its final value, from the end of a 10 us supply ramp | at most 100 | 76.543 | us | slow | 60.022 | 76.543 | met on the schematic | extracted |
| self-biased current reference within 5% of its final current, worse of a 10 us and a 1 ms supply ramp | at most 20 | 3.73 | us | slow | 0.51 | 3.73 | met on the schematic | not in the bench |
| magnitude of the OTA input offset left after calibration | at most 0.6 | 0.35425 | mV | tt sample 5 | 0.00179 | 0.35425 | met on the schematic | extracted |
| box method, -40 to 125 C | at most 60 | 45.73 | ppm/C | tt | 45.73 | 45.73 | met on the schematic | extracted |
| box method, -40 to 125 C | at most 30 | 45.73 | ppm/C | tt | 45.73 | 45.73 | missed on the schematic (stretch) | extracted |
| output change from a 1.4 V to a 1.98 V supply | at most 2 | 1.6524 | mV | slow | 0.5929 | 1.6524 | met on the schematic | extracted |
| mean supply current after calibration, clock running | at most 40 | 30.556 | uA | tt | 30.556 | 30.556 | met on the schematic | extracted |
| OTA loop phase margin, worse of the hold and transfer phases, with the output load | at least 45 | 81.272 | deg | tt | 81.272 | 87.899 | met on the schematic | extracted |
| largest model-to-transistor output difference at -40, 27 and 125 C | at most 2 | 1.6446 | mV | slow | 1.0644 | 1.6446 | met on the schematic | extracted |
| share of 2000 model mismatch samples within 2% of 0.600 V at 1.4 V, -40 C | at least 99 | 100 | % | slow | 100 | 100 | met on the schematic | extracted |
| integrated kT/C output noise, an estimate from .noise | at most 50 | 347.03 | uVrms | tt | 347.03 | 347.03 | missed on the schematic (stretch) | extracted |
| self-checking bench around the calibration logic and its model | at most 0 | 0 |  | tt | 0 | 0 | met | not in the bench |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | not in the bench |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 19.988 | ns | tt | 19.988 | 19.988 | met | not in the bench |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.1711 | ns | tt | 0.1711 | 0.1711 | met | not in the bench |
| detailed-route DRC violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met | not in the bench |
| bias follower loop phase margin, pnp core and OTA on the bias lines | at least 45 | 79.865 | deg | fast temp=125 | 79.865 | 81.996 | met on the schematic | not in the bench |
| wrong decisions with one input 30 mV from either rail and the other at ve1, read through the evaluate phase | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic | not in the bench |
| trim reach below mid-scale, input-referred, at code 0 | at least 16, at most 19 | 16.744 | mV | fast temp=-40 | 16.744 | 17.855 | met on the schematic | not in the bench |
| trim reach above mid-scale, input-referred, at code 63 | at least 16, at most 19 | 16.712 | mV | fast temp=-40 | 16.712 | 17.826 | met on the schematic | not in the bench |
| trim step, input-referred | at least 0.51, at most 0.6 | 0.53104 | mV | fast temp=-40 | 0.53104 | 0.56636 | met on the schematic | not in the bench |
| residual OTA input offset with a planted input offset of +-10 mV and +-0.1 mV | at most 0.6 | 0.23839 | mV | slow planted=10 | 0.02873 | 0.23839 | met on the schematic | extracted |
| sat raised for a planted input offset of +-25 mV, beyond the trim span | at least 1 | 1 |  | tt planted=25 | 1 | 1 | met on the schematic | extracted |
| residual OTA input offset at 125 C with the code found at -40 C, and the reverse, planted offsets of +-10 mV | at most 0.6 | 0.66206 | mV | fast planted=-10 tcal=-40 | 0.01058 | 0.66206 | missed on the schematic | extracted |

The run ended SIGNOFF OPEN, exit 0: the one row missed, `trim_drift` (0.662 mV at fast with
-10 mV planted, the code found at -40 C read at 125 C), is in `signoff/pending` after three
attempts, and the three planted faults were caught. The same CI run signed off
`signoff/sc_array.toml` (SIGNOFF PASS, below). Against the schematic estimate of the array
(commit fdc0a7e) the extracted array moved vout at tt from 0.60452 to 0.60492 V, the temperature
coefficient from 39.1 to 45.7 ppm/C, the line regulation at slow from 1.16 to 1.65 mV and the
model's agreement from 0.47 to 1.64 mV, each still inside its limit. The first drawn array missed
the line regulation at 5.32 mV, mended in the array and its switches (design notes, "Plates
coupled to each other").

### CI time

That run took 16 min 44 s on 8 cores and 112 core-minutes of CPU (6608 s user and 126 s system,
from `time`), with the layout built and `signoff/sc_array.toml` run (DRC, LVS, extraction, the
ratio and area benches and the strap fault), against the 30 minutes and 200 core-minutes that CI
must stay under. The clean-clone run of commit 02f20ad, with the schematic estimate of the array,
took 19 min 13 s and 123 core-minutes. Units in parallel are one kit instance with `mult` and
`m`, which made a start-up about 2.5 times cheaper, and the calibrating benches run with chgtol
1e-15, at about 1.6 times the CPU, so that a decided comparator keeps its state (design notes,
"CI over 30 minutes and 200 core-minutes" and "Decided comparator flipped in the calibrating
benches"). No row, corner, temperature or sample was dropped.

## Drawn array

`layout/sc_array.tcl` draws the capacitor array and its switches in Magic (`make layout`, into
`build/layout/`). The unit has 13 strips on metal1 to metal3, tied by stacked vias, 0.34 um wide
and 0.30 um apart: the even strips are the bottom plate and end both sides of the unit, the odd
strips are the top plate (ts) and run on through the units above and below. Metal4 over the unit
is a lid on its own bottom plate. The top-plate strips stop at metal3, so about an eighth of the
unit's value is the lid over them, across the metal3 to metal4 oxide, the same in every unit.
18 by 18 units sit in a ring of dummies, 24 of C1, 227 of C2, 49 of C3 and 24 spares at the
corners, with C1 and C3 in pairs of rows placed symmetrically about the centre and at columns
symmetric about it. A metal5 strap runs along every row boundary, b2 on the even ones and the
pair's own plate on the others, and each unit taps its own strap through a metal4 tab and via4.
The plates are kept apart by vss: a wall on metal1 to metal4 between columns, a metal4 band under
every strap with a notch around each tab, a metal3 guard where the top plate crosses a row
boundary on metal1 and metal2 only, and stubs between the strip ends of two rows. The 21
switches of `cells/sc_array.sp` come from the kit's device generators in a bank below the array.

`signoff/sc_array.toml` judges the block alone at the three corners: DRC (the kit's KLayout deck
and Magic's full rules), LVS with ts, b1, b2 and b3 as distinct nets, and the ratios of the
extracted plates. `signoff/navrix.toml` gives sc_array its `layout`, so every whole-circuit bench
and the model simulate the extracted array, and the model reads C1/C3 and C2/C3 from that
netlist.

The run of `signoff/sc_array.toml` in the clean-clone CI run of commit e286931 ended SIGNOFF PASS:
zero DRC errors, an LVS match, both ratio rows met and the planted strap fault
(`tests/faults/strap_swap.patch`, the b2 and b3 straps swapped in the strap table) caught by LVS.
Every figure in the table below is from the extracted layout of that run.

| Figure | Value |
| --- | --- |
| C1, C2, C3 (extracted plate to ts) | 422.24, 3985.64, 860.56 fF |
| C1/C3 against 24/49 | +0.176 % (limit 0.5 %) |
| C2/C3 against 227/49 | -0.026 % (limit 0.5 %) |
| ts to vss | 2.00 pF |
| b2 to b3, b1 to b2 | 77 fF, 31 fF |
| drawn area of the array (units, ring, straps and buses) | 35188 um2 |
| cap_mim_m3_1 of the same 5.27 pF, drawn by the kit's generator | 2920 um2 |
| ratio of the two | 12.05 |

The VPP array takes twelve times the area of a MIM capacitor of the same value. The ratios rest
on lithography and the shields that keep the plates apart take much of the area, and the
stretch row `area_ratio` (at most 1) records that this is not met.

| Unit | `navrix/vpp.py` (`python3 -m navrix.vpp`) | Magic extraction |
| --- | --- | --- |
| first unit, 10 strips on metal1 to metal4, 6.1 um long | 25.11 fF (the estimate as of commit 02f20ad, with metal4 strips) | 20.2 fF (a flat Magic extraction of one unit with its closing strip, outside CI) |
| drawn unit, 13 strips, metal4 lid, shields | 15.76 fF | 17.56 fF (C3/49 of the extracted array, run of e286931) |

Magic extracts no capacitance across the via walls (2.0 fF of the estimate for the drawn unit)
and counts more fringe than the estimate's conformal term, so the two differ by 11 % on the
drawn unit. The ratios do not depend on it.

## Supply ripple

`make psr` holds the trim code at 31 at the typical corner (tt, 1.8 V, 27 C), lets the output settle
on a quiet supply, then adds a 20 mV (amplitude) sine to vdd and reads vref over whole beat periods
of the ripple against the nearest clock harmonic. The clock comes from a quiet source. The record
below was made at commit b21812d, on the schematic estimate of the array before it was drawn, and
has not been rerun on the extracted array; the quiet level is 0.60475 V with 0.51 mV peak to peak of clock
ripple.

| Ripple (kHz) | Largest deviation (mV) | Peak to peak (mV) | Mean shift (mV) | vref low (V) | vref high (V) | Inside 0.591 to 0.609 V |
|---|---|---|---|---|---|---|
| 1 | 0.68 | 1.16 | -0.08 | 0.60407 | 0.60523 | yes |
| 10 | 1.15 | 2.16 | -0.07 | 0.60374 | 0.60590 | yes |
| 100 | 0.85 | 1.58 | -0.06 | 0.60392 | 0.60560 | yes |
| 200 | 0.95 | 1.43 | -0.06 | 0.60380 | 0.60551 | yes |
| 490 | 5.34 | 10.64 | -0.09 | 0.59941 | 0.61008 | no |
| 500 | 2.13 | 0.55 | -1.97 | 0.60262 | 0.60507 | yes |
| 510 | 5.31 | 10.54 | -0.09 | 0.59950 | 0.61006 | no |
| 990 | 1.77 | 3.51 | -0.08 | 0.60301 | 0.60652 | yes |
| 1000 | 0.96 | 0.73 | +0.24 | 0.60464 | 0.60571 | yes |
| 1010 | 1.46 | 2.80 | -0.08 | 0.60337 | 0.60621 | yes |
| 2000 | 0.62 | 0.57 | -0.28 | 0.60436 | 0.60537 | yes |

Near 1 MHz and above the ripple used to reach the summing node through the OTA input pair's wells
(16.6 mV peak to peak at 990 kHz); the wells are now filtered. Ripple within about 10 kHz of the
clock frequency moves vref by 5.3 mV and takes it above the window: the bias follower passes only
part of the ripple to pbias, and the two pnp branches are read half a clock period apart, so the
current ripple reaches dVBE (design notes, "Ripple near 500 kHz still reaches dVBE"). Three fixes
were tried, and the case stays open in `signoff/pending`.

## Whole-circuit mismatch

`make mismatch` calibrates and settles five fixed-seed mismatch samples (seed 1) of the whole
circuit at the slow corner (ss, 1.4 V, -40 C) and compares each with the behavioural model given
that sample's VBE1, dVBE and summing-node residual, each read as a shift from the same reads
without mismatch. The record below was made at commit b21812d, on the schematic estimate of
the array before it was drawn, and has not been rerun on the extracted array. Without mismatch the same run gave
code 31 and 0.60279 V, with the model 0.16 mV below.

| Sample | Code | vout (V) | VBE1 (V) | dVBE (mV) | Residual (mV) | Model (V) | Model error (mV) | Inside 0.591 to 0.609 V |
|---|---|---|---|---|---|---|---|---|
| 10001 | 31 | 0.603525 | 0.832201 | 42.412 | 0.026 | 0.603598 | +0.07 | yes |
| 10002 | 30 | 0.602816 | 0.830881 | 42.643 | -0.165 | 0.602856 | +0.04 | yes |
| 10003 | 29 | 0.600071 | 0.829871 | 42.198 | -0.212 | 0.600013 | -0.06 | yes |
| 10004 | 35 | 0.604484 | 0.831124 | 42.326 | 0.321 | 0.604484 | +0.00 | yes |
| 10005 | 32 | 0.602323 | 0.829683 | 42.234 | 0.125 | 0.602148 | -0.18 | yes |

Every sample is inside the window and the model follows each within 0.18 mV. The first run of
this record on the present OTA (commit da27460) put two samples far outside, at 0.5464 and
0.6580 V: in one the bias core was still starting when the search began, and in the other a
decided comparator flipped in one solver step. Both are mended (design notes, "Start-up with
mismatch at ss, -40 C" and "Decided comparator flipped in the calibrating benches"); the samples
above draw anew, since the bias cell gained devices.

## Running it

The main bench, start-up and calibration of the whole circuit at the typical
corner:

    make startup

The drawn array and switches, built into `build/layout/`:

    make layout

The tests: pytest, then the sign-off runs on `signoff/sc_array.toml` (the drawn block alone) and
`signoff/navrix.toml` (the whole circuit):

    make test

`make test` is what CI runs (`.ci/run`, which first installs what the checks
use). Records too long for CI have targets of their own, and their results are
below:

| Target | Record |
| --- | --- |
| `make psr` | vref under 20 mV of supply ripple from 1 kHz to 2 MHz, tt, code held |
| `make mismatch` | whole-circuit start-up of five fixed-seed mismatch samples at slow, against the model |
| `make linereg_held` | line regulation with the code held, term by term, at tt, slow and fast |
| `make boundary` | calibration compare against the closed-loop residual across one decision boundary, slow and tt |
| `make harness` | code found by the offset bench against the code found by the whole circuit, +-10 mV planted, slow |
| `make offset_loop` | offset read at a held code against the summing node of the running loop, slow and tt |
| `make preset_edge` | a decided comparator through the preset edge at four maximum steps, slow, -40 C |
| `make crossings` | each block's shortest bench at the four crossings of `signoff/crossings.toml` (doc/crossings.rst) |

## Tools

| Tool | Used for |
| --- | --- |
| signoff | the project's sign-off: runs every bench at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is in `signoff/pending` |
| ngspice 45 with XSPICE d_cosim | every circuit bench, with the logic in Icarus |
| Icarus Verilog 13 | the calibration logic and its testbench |
| Python 3 with pytest and NumPy | the VPP unit capacitance, the behavioural model, the held-code runner and their tests |
| OpenROAD flow scripts (sky130hd) | the calibration logic from RTL to a routed block (`flow/run_flow.py`) |
| Magic 8.3 | draws the array and switches from `layout/sc_array.tcl`, with the kit's device generators |
| sky130A PDK at `$PDK_ROOT` | device models, the Magic technology file and device generators |

## Files

| Path | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE |
| `layout/sc_array.tcl` | the drawn core: VPP units, dummy ring, straps and the switch bank, in one Magic script |
| `logic/` | `navrix_cal.sv` and its self-checking testbench |
| `navrix/vpp.py` | VPP unit capacitance from the kit's metal stack |
| `navrix/ratios.py`, `navrix/area.py` | the extracted ratios, and the array's area against cap_mim_m3_1 of the same value |
| `navrix/model.py`, `navrix/model_bench.py` | behavioural model of the reference, fitted from block simulations at each corner |
| `navrix/held_code.py` | calibrates with the logic, then reads the offset at held codes in the same run (offset and trim-drift benches) or reruns with the code held (temperature bench) |
| `navrix/mismatch.py` | the whole-circuit mismatch record against the model |
| `flow/` | OpenROAD flow configuration, constraints and script for the logic |
| `benches/` | ngspice decks, one a bench, and `offset_top.inc`, the part the two offset decks share; `records.toml` and `calibration.toml` list the records run outside CI |
| `signoff/` | the sign-off configurations (`navrix.toml`, and `sc_array.toml` for the drawn block), the copy of the locked limits, the list of open items, and `crossings.toml` with the crossing corners |
| `doc/` | design review, design notes, crossing runs |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
