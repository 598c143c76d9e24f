* Navrix OTA: PMOS-input folded cascode with the offset-trim current DAC
* Units in parallel are one kit instance with mult=N m=N: ngspice evaluates one device for
* N, and the kit draws its mismatch once for N times a unit's area, the spread of N units'
* sum. The layout draws the N units.
.subckt ota vdd vss inp inm out pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half

* bit drivers
xt0inv t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic, minimum size
xt0invp t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
xt0buf t0p t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt0bufp t0p t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt1inv t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt1invp t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt1buf t1p t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt1bufp t1p t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt2inv t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt2invp t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt2buf t2p t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt2bufp t2p t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt3inv t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt3invp t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt3buf t3p t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt3bufp t3p t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt5inv t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt5invp t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xt5buf t5p t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xt5bufp t5p t5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xhalfinv halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xhalfinvp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xhalfbuf halfp halfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xhalfbufp halfp halfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same

* segment decoder: seg1 = t4 or t5, seg2 = t5, seg3 = t4 and t5
xnor4 seg1b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xnor5 seg1b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
xnor4p normid t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series
xnor5p seg1b t5 normid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same
xseg1inv seg1 seg1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xseg1invp seg1 seg1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
xnand4 seg3b t4 nandmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
xnand5 nandmid t5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xnand4p seg3b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel
xnand5p seg3b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
xseg3inv seg3 seg3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xseg3invp seg3 seg3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS

* tail, nine p-units
* The kit's narrow-width effect makes a w=12 device give 4 uA, not 6, so the units are repeated.
xtail tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9  $ nine p-units, 9 uA in all
xtailcas tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9  $ nine p-unit cascodes

* input pair
* The wells sit at the vdd level. Body effect lifts the sources by about 0.2 V, which
* keeps the pair saturated at ff 125 C with its gates at 0 V and its drains near 0.23 V.
* The wells reach vdd through a low-pass. In weak inversion much of the gate capacitance
* is to the well, and 20 mV of supply ripple at 990 kHz swung vref by 16.6 mV peak to
* peak through the summing node. The wells draw only leakage, so their DC level holds.
xinp folda inp tail well sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ weak inversion at 4.5 uA
xinm foldb inm tail well sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ same

* well filter, 8 x 51 kOhm and 10 pF, corner near 40 kHz
xwellres0 vdd wellres0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ res_high_po, leakage only
xwellres1 wellres0 wellres1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres2 wellres1 wellres2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres3 wellres2 wellres3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres4 wellres3 wellres4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres5 wellres4 wellres5 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres6 wellres5 wellres6 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellres7 wellres6 well vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xwellcap vss well vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12  $ twelve gate capacitors, inverted from 1.4 V up

* folding sinks, 6.5 uA a side
xsinka folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=13 m=13  $ thirteen units of 0.5 uA, long for output resistance
xsinkb foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=13 m=13  $ thirteen, as xsinka

* fold cascodes and output mirror, 2 uA a branch
xcasa mirror nfold folda vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ two units, wide for low drop, long for gain
xcasb out nfold foldb vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ two, as xcasa
xmira mirrora mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ two units, wide, the gate stays above the fold at ss 1.4 V
xmirb mirrorb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ two, as xmira
xmircasa mirror pcasc mirrora vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two p-unit cascodes
xmircasb out pcasc mirrorb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ two, as xmircasa

* sink reference, one p-unit into two sink devices under a cascode replica
xsinksrc sinksrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit
xsinksrccas nsink pcasc sinksrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit cascode
xsinkrefcas nsink nfold sinkref vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ two fold cascode replicas
xsinkref sinkref nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ two sink replicas

* fold cascode gate
* The fold sits at the drop across the resistor, 0.16 V at -40 C to 0.23 V at 125 C.
* ncasc would put it near 0.34 V at ff 125 C, where the pair and the output cascode
* share too little headroom and the gain at a 0.5 V output falls to 58 dB.
xnfoldsrc0 nfoldsrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two p-units in series, 0.48 uA
xnfoldsrc1 nfoldsrc1 pbias nfoldsrc0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xnfoldsrccas nfold pcasc nfoldsrc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit cascode
xnfolddiode nfold nfold nfoldshift vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fold cascode replica at 0.48 uA
xnfoldres0 nfoldshift nfoldres0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ 8 x 51 kOhm, 0.2 V at tt 27 C
xnfoldres1 nfoldres0 nfoldres1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres2 nfoldres1 nfoldres2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres3 nfoldres2 nfoldres3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres4 nfoldres3 nfoldres4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres5 nfoldres4 nfoldres5 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres6 nfoldres5 nfoldres6 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xnfoldres7 nfoldres6 vss vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same

* DAC reference current, a PTAT part and a CTAT part
* The pair's gm follows the PTAT bias over its slope factor, so a unit that only
* mirrored the bias would move the span from 14.2 mV at -40 C to 22 mV at 125 C.
* A VGS over a resistor falls with temperature and flattens it.
* The mix is set so the step at 125 C matches the one at -40 C, since a code found at
* one end must hold at the other. ff still leaves the step 2.7 % larger hot and ss 2.1 %
* smaller, because the LVT VGS and with it the CTAT share move with the process.
xdacref0 dacref0 nbias dacref1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two n-units in series, 0.47 uA
xdacref1 dacref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
xdacrefcas unitgate ncasc dacref0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ n-unit cascode
xctatsrc0 ctatsrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two p-units in series, no cascode for headroom
xctatsrc1 ctatgate pbias ctatsrc0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xctatshift ctatgate ctatgate ctatlevel vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the follower
xctatlevel ctatlevel ctatlevel vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, 0.39 V at tt 27 C
xctatfollow unitgate ctatgate ctatres vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT, keeps 0.1 V across it at ss 1.4 V -40 C
xctatres0 ctatres ctatres0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ 9 x 51 kOhm, 0.81 uA at tt 27 C
xctatres1 ctatres0 ctatres1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres2 ctatres1 ctatres2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres3 ctatres2 ctatres3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres4 ctatres3 ctatres4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres5 ctatres4 ctatres5 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres6 ctatres5 ctatres6 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres7 ctatres6 ctatres7 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres8 ctatres7 vss vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same

* DAC reference bank, 66 units carry the reference current
* Each unit is two devices in series. Single devices run deep enough in weak
* inversion that their mismatch gave a DNL near 0.4 LSB at ss -40 C.
xrefcas unitgate pcasc refdrain vdd sky130_fd_pr__pfet_01v8 w=27.72 l=0.5 nf=1 ad=8.0388 as=8.0388 pd=56.02 ps=56.02  $ 0.42 um a unit, as every DAC cascode
xrefa refu unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=66 m=66  $ 66 units of 19 nA, LVT for headroom at ss 1.4 V
xrefb refdrain unitgate refu vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=66 m=66  $ upper device of each unit

* A set bit steers its units into folda, which lowers out.

* bit 0, one unit
xb0ua b0u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xb0ub b0drain unitgate b0u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb0cas b0out pcasc b0drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42 um a unit
xb0a folda t0p b0out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb0b foldb t0b b0out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 1, two units
xb1ua b1u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2  $ two units
xb1ub b1drain unitgate b1u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2  $ upper device of each unit
xb1cas b1out pcasc b1drain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.42 um a unit
xb1a folda t1p b1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb1b foldb t1b b1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 2, four units
xb2ua b2u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4  $ four units
xb2ub b2drain unitgate b2u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4  $ upper device of each unit
xb2cas b2out pcasc b2drain vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 0.42 um a unit
xb2a folda t2p b2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb2b foldb t2b b2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 3, eight units
xb3ua b3u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8  $ eight units
xb3ub b3drain unitgate b3u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8  $ upper device of each unit
xb3cas b3out pcasc b3drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 0.42 um a unit
xb3a folda t3p b3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb3b foldb t3b b3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 1, sixteen units
xs1ua s1u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ sixteen units
xs1ub s1drain unitgate s1u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ upper device of each unit
xs1cas s1out pcasc s1drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs1a folda seg1 s1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs1b foldb seg1b s1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 2, sixteen units
xs2ua s2u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ sixteen units
xs2ub s2drain unitgate s2u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ upper device of each unit
xs2cas s2out pcasc s2drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs2a folda t5p s2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs2b foldb t5b s2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 3, sixteen units
xs3ua s3u unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ sixteen units
xs3ub s3drain unitgate s3u vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16  $ upper device of each unit
xs3cas s3out pcasc s3drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs3a folda seg3 s3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs3b foldb seg3b s3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* half unit, into foldb while calibrating, otherwise to vss
xhalfua halfu unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xhalfub halfdrain unitgate halfu vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xhalfcas halfout pcasc halfdrain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42 um a unit
xhalfon foldb halfp halfout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xhalfoff vss halfb halfout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
.ends ota
