* Navrix top level
.subckt navrix vdd vss clk cal t0 t1 t2 t3 t4 t5 half cmp vref

* bias and core
xbias vdd vss pbias pcasc nbias ncasc bias
xpnp vdd vss pbias pcasc ve1 ve8 pnp_core

* phases and switched-capacitor network
xphases vdd vss clk cal calbuf calb p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cmpclk preset presetb phases
xarray vdd vss ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb calbuf calb preset presetb sc_array

* integrator and calibration comparator
xota vdd vss vss inm vout pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half ota
xcomparator vdd vss vout ve1 cmpclk cmp comparator

* integrating capacitor, 3.6 pF
* Two 30 um squares, the largest MIM the kit's generator draws. The top plate faces x.
xci1 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output hold, 1.8 pF
xchold vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
cwx x vss 10f
cwvout vout vss 20f
cwve1 ve1 vss 30f
cwve8 ve8 vss 30f
cwvref vref vss 20f
.ends navrix
