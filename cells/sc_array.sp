* Navrix capacitor network switches
.subckt sc_array vdd vss ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cal calb preset presetb

* top plate, early phases
* ts sits at 0 V, so plain NMOS have the full gate drive
xts1 ts p1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 150 ohm against 7 pF, settles in 10 ns
xtd1 ts p1eb ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xts1
xts2 ts p2e x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xts1
* Both dummies sit on ts. xts2 takes its channel charge from the integrator when it closes,
* and the share that reaches ts when it opens is grounded in phase 1, so a dummy on x
* cancels nothing.
xtd2 ts p2eb ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xts2

* C1 bottom plate: ve1, then ground
* ve1 reaches 0.83 V at -40 C, so the gates are wide LVT pairs
xb1pn b1 p1 ve1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT for drive at 0.83 V
xb1pp b1 p1b ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries the top of the range
xb1g b1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 pF only

* C2 bottom plate: ve1, then ve8
xb2pn b2 p1 ve1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ C2 with the 2.9 pF its shields add settles to ve1 and ve8 at ss 1.4 V -40 C
xb2pp b2 p1b ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same
xb2qn b2 p2 ve8 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same
xb2qp b2 p2b ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same

* C3 bottom plate: ground, then vout
xb3g b3 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 pF only
xb3qn b3 p2 vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ vout near 0.6 V
xb3qp b3 p2b vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same

* OTA inverting input: summing node, or ground while calibrating
xin1 inm calb x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, at 0 V
xin2 inm cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, at 0 V

* summing node to ground during each preset
* Ci then holds ve1 when the loop is released, so the integrator restarts from ve1, not 0 V.
* x floats while the OTA integrates, so Ci does not load vout during a decision.
xxg x preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the preset gate, about 0.1 us against Ci

* preset of vout to ve1 while calibrating
xprn vout preset ve1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.4 pF in 1 us
xprp vout presetb ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same

* output sample
xshn vref sh vout vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 7 pF follows slow steps
xshp vref shb vout vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
.ends sc_array
