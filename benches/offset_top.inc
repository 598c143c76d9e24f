* Navrix offset bench, shared part: the top level with the OTA's non-inverting input brought
* out, the register hold and the read servo. Included by offset.sp (calibration with the
* logic) and offset_read.sp (operating points with the code held). Both runs draw the same
* mismatch, since they hold the same devices in the same order under the same seed.

* register hold for the reads
* While hold is low the logic drives the register. The reads raise it and set the code on the
* level sources, with cal and half low as after done.
vhold hold 0 0
vlevel0 level0 0 0
vlevel1 level1 0 0
vlevel2 level2 0 0
vlevel3 level3 0 0
vlevel4 level4 0 0
vlevel5 level5 0 0
bt0 t0 0 v = v(hold) > 0.5 ? v(level0) : v(l_t0)
bt1 t1 0 v = v(hold) > 0.5 ? v(level1) : v(l_t1)
bt2 t2 0 v = v(hold) > 0.5 ? v(level2) : v(l_t2)
bt3 t3 0 v = v(hold) > 0.5 ? v(level3) : v(l_t3)
bt4 t4 0 v = v(hold) > 0.5 ? v(level4) : v(l_t4)
bt5 t5 0 v = v(hold) > 0.5 ? v(level5) : v(l_t5)
bhalf half 0 v = v(hold) > 0.5 ? 0 : v(l_half)
bcal cal 0 v = v(hold) > 0.5 ? 0 : v(l_cal)

* the top level, with the OTA's non-inverting input brought out to inp
xbias vdd 0 pbias pcasc nbias ncasc bias
xpnp vdd 0 pbias pcasc ve1 ve8 pnp_core
xphases vdd 0 clk cal calbuf calb p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cmpclk preset presetb phases
xarray vdd 0 ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb calbuf calb preset presetb sc_array
xota vdd 0 inp inm vout pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half ota
xcomparator vdd 0 vout ve1 cmpclk cmp comparator
xci1 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchold vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwx x 0 10f
cwvout vout 0 20f
cwve1 ve1 0 30f
cwve8 ve8 0 30f
cwvref vref 0 20f
cload vref 0 5p

* planted offset and read servo
* The non-inverting input carries the planted offset. For the reads it also takes an ideal
* inverting stage of gain 100 about 0.6 V, clamped to 50 mV, and the summing node is tied to
* 0 V, its value in closed loop. The input needed, less the planted offset, is then the
* offset left. Only operating points use this loop, so it has no margin to show.
binp inp 0 v = {planted/1000} + (v(hold) > 0.5 ? max(-0.05, min(0.05, 100*(0.6 - v(vout)))) : 0)
sx x 0 hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
