* Navrix pnp core: two matched cascoded sources into the 3 x 3 pnp array
* Each source is four units of 3 x 3 p-unit devices, three in series and three in parallel:
* a p-unit's current at nine times its area. Devices in parallel are one kit instance with
* mult=N m=N, which ngspice evaluates once and whose mismatch the kit draws for N times a
* unit's area. The layout draws the units, ve1's and ve8's interleaved.
.subckt pnp_core vdd vss pbias pcasc ve1 ve8

* ve1 source
xs1top s1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ top row, 3 a unit x 4 units
xs1mid s1_2 pbias s1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ middle row
xs1bot s1 pbias s1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ bottom row
xc1 ve1 pcasc s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ a p-unit cascode a unit

* ve8 source, as ve1's
xs8top s8_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ as xs1top
xs8mid s8_2 pbias s8_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ as xs1mid
xs8bot s8 pbias s8_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12 $ as xs1bot
xc8 ve8 pcasc s8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ as xc1

* 3 x 3 array, the center unit alone on ve1
xqcenter vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring0 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring1 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring2 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring3 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring4 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring5 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring6 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqring7 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends
