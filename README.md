# Navrix

Navrix is a 0.600 V switched-capacitor bandgap reference for the buck and LDO
controllers of a power-management chip, on SKY130 (sky130A), for a 1.4 to
1.98 V supply and -40 to 125 C. A switched-capacitor integrator adds
C1·VBE1 and C2·ΔVBE from a 1:8 pnp core and balances the sum against
C3·Vout, so the output rests on the ratios of lateral-flux VPP capacitors
(metal1 to metal4 strips tied by stacked vias). A 6-bit successive-approximation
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
this tree on 2026-12-25 (`signoff run signoff/navrix.toml`, last line SIGNOFF OPEN, the three
planted faults caught). Every figure comes from the schematic: no block is drawn yet, so no row
is held to an extracted netlist. The model rows come from the behavioural model, fitted at each
corner from block simulations of the same run. The corners are tt (tt, 1.8 V, 27 C), slow (ss,
1.4 V, -40 C) and fast (ff, 1.98 V, 125 C). Rows listed in `signoff/pending` are open and are
printed with their figures; stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output after calibration, whole circuit, typical corner alone | at least 0.591, at most 0.609 | 0.60144 | V | tt | 0.60144 | 0.60144 | met on the schematic |
| output within 1.5% of 0.600 V after calibration, whole circuit, every corner and temperature | at least 0.591, at most 0.609 | 0.60503 | V | slow temp=27 | 0.59824 | 0.60503 | met on the schematic |
| done raised, from the end of a 10 us supply ramp | at most 100 | 38.006 | us | slow | 38.005 | 38.006 | met on the schematic |
| output within 1% of its final value, from the end of a 10 us supply ramp | at most 100 | 78.189 | us | slow | 70.214 | 78.189 | met on the schematic |
| self-biased current reference within 5% of its final current, worse of a 10 us and a 1 ms supply ramp | at most 20 | 4.25 | us | slow | 1.33 | 4.25 | met on the schematic |
| magnitude of the OTA input offset left after calibration | at most 0.6 | 0.4876 | mV | tt sample 18 | 0.019822 | 0.4876 | met on the schematic |
| box method, -40 to 125 C | at most 60 | 31.573 | ppm/C | tt | 31.573 | 31.573 | met on the schematic |
| box method, -40 to 125 C | at most 30 | 31.573 | ppm/C | tt | 31.573 | 31.573 | missed on the schematic (stretch) |
| output change from a 1.4 V to a 1.98 V supply | at most 2 | 2.2861 | mV | slow | 0.1209 | 2.2861 | missed on the schematic |
| mean supply current after calibration, clock running | at most 40 | 25.022 | uA | tt | 25.022 | 25.022 | met on the schematic |
| OTA loop phase margin, worse of the hold and transfer phases, with the output load | at least 45 | 75.501 | deg | slow | 75.501 | 77.124 | met on the schematic |
| largest model-to-transistor output difference at -40, 27 and 125 C | at most 2 | 0.8293 | mV | tt | 0.4334 | 0.8293 | met on the schematic |
| share of 2000 model mismatch samples within 2% of 0.600 V at 1.4 V, -40 C | at least 99 | 100 | % | slow | 100 | 100 | met on the schematic |
| integrated kT/C output noise, an estimate from .noise | at most 50 | 379.3 | uVrms | tt | 379.3 | 379.3 | missed on the schematic (stretch) |
| self-checking bench around the calibration logic and its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 19.988 | ns | tt | 19.988 | 19.988 | met |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.1711 | ns | tt | 0.1711 | 0.1711 | met |
| detailed-route DRC violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| trim reach below mid-scale, input-referred, at code 0 | at least 16, at most 19 | 18.508 | mV | slow temp=27 | 17.204 | 18.508 | met on the schematic |
| trim reach above mid-scale, input-referred, at code 63 | at least 16, at most 19 | 18.481 | mV | slow temp=27 | 17.175 | 18.481 | met on the schematic |
| trim step, input-referred | at least 0.51, at most 0.6 | 0.58712 | mV | slow temp=27 | 0.54569 | 0.58712 | met on the schematic |
| residual OTA input offset with a planted input offset of +-10 mV and +-0.1 mV | at most 0.6 | 1.0924 | mV | slow planted=10 | 0.049761 | 1.0924 | missed on the schematic |
| sat raised for a planted input offset of +-25 mV, beyond the trim span | at least 1 | 1 |  | tt planted=25 | 1 | 1 | met on the schematic |
| residual OTA input offset at 125 C with the code found at -40 C, and the reverse, planted offsets of +-10 mV | at most 0.6 | 0.93072 | mV | slow planted=10 tcal=125 | 0.03377 | 0.93072 | missed on the schematic |

The whole run took 41 minutes on 8 cores (the spec check 31 minutes, the faults 9.5), against
the 30 minutes that CI aims at. Most of it is the 60 mismatch samples and 18 planted cases of the
offset bench. A whole-circuit start-up run (130 us) took 3.6 minutes on one thread on an idle
machine with the sparse solver, against the 2 minutes the plan budgets; KLU, now set in the
whole-circuit benches, took about a fifth less in a side-by-side 40 us run.

## Running it

The main bench, start-up and calibration of the whole circuit at the typical
corner:

    make startup

The tests: pytest, then the whole sign-off run on `signoff/navrix.toml`:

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
| sky130A PDK at `$PDK_ROOT` | device models and the Magic technology file |

## Files

| Path | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE; `pnp_core.sp` and `sc_array_caps.sp` are generated by the scripts named in their first lines |
| `logic/` | `navrix_cal.sv` and its self-checking testbench |
| `navrix/vpp.py` | VPP unit capacitance from the kit's metal stack; writes `cells/sc_array_caps.sp` |
| `navrix/model.py`, `navrix/model_bench.py` | behavioural model of the reference, fitted from block simulations at each corner |
| `navrix/held_code.py` | calibrates with the logic, then reads the offset at held codes in the same run (offset and trim-drift benches) or reruns with the code held (temperature bench) |
| `navrix/mismatch.py` | the whole-circuit mismatch record against the model |
| `flow/` | OpenROAD flow configuration, constraints and script for the logic |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the list of open items |
| `doc/` | design review, design notes, crossing runs |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
