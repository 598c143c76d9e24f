* Navrix OTA: PMOS-input folded cascode with the offset-trim current DAC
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
xtail0 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit, 9 uA in all
xtail1 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail2 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail3 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail4 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail5 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail6 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail7 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtail8 tailtop pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas0 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit cascode
xtailcas1 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas2 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas3 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas4 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas5 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas6 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas7 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xtailcas8 tail pcasc tailtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same

* input pair
* The wells sit at vdd. Body effect lifts the sources by about 0.2 V, which keeps
* the pair saturated at ff 125 C with its gates at 0 V and its drains near 0.23 V.
xinp folda inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ weak inversion at 4.5 uA
xinm foldb inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ same

* folding sinks, 6.5 uA a side
xsinka0 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.5 uA, long for output resistance
xsinka1 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka2 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka3 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka4 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka5 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka6 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka7 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka8 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka9 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka10 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka11 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinka12 folda nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb0 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb1 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb2 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb3 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb4 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb5 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb6 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb7 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb8 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb9 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb10 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb11 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkb12 foldb nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same

* fold cascodes and output mirror, 2 uA a branch
xcasa0 mirror nfold folda vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide for low drop, long for gain
xcasa1 mirror nfold folda vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xcasb0 out nfold foldb vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xcasb1 out nfold foldb vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xmira0 mirrora mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, its gate stays above the fold at ss 1.4 V
xmira1 mirrora mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same
xmirb0 mirrorb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same
xmirb1 mirrorb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same
xmircasa0 mirror pcasc mirrora vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit cascode
xmircasa1 mirror pcasc mirrora vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xmircasb0 out pcasc mirrorb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xmircasb1 out pcasc mirrorb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same

* sink reference, one p-unit into two sink devices under a cascode replica
xsinksrc sinksrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit
xsinksrccas nsink pcasc sinksrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p-unit cascode
xsinkrefcas0 nsink nfold sinkref vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fold cascode replica
xsinkrefcas1 nsink nfold sinkref vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
xsinkref0 sinkref nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink replica
xsinkref1 sinkref nsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same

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
xdacref0 dacref0 nbias dacref1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two n-units in series, 0.47 uA
xdacref1 dacref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
xdacrefcas unitgate ncasc dacref0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ n-unit cascode
xctatsrc0 ctatsrc0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two p-units in series, no cascode for headroom
xctatsrc1 ctatgate pbias ctatsrc0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
xctatshift ctatgate ctatgate ctatlevel vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the follower
xctatlevel ctatlevel ctatlevel vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, 0.39 V at tt 27 C
xctatfollow unitgate ctatgate ctatres vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT, keeps 0.1 V across it at ss 1.4 V -40 C
xctatres0 ctatres ctatres0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ 11 x 51 kOhm, 0.68 uA at tt 27 C
xctatres1 ctatres0 ctatres1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres2 ctatres1 ctatres2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres3 ctatres2 ctatres3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres4 ctatres3 ctatres4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres5 ctatres4 ctatres5 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres6 ctatres5 ctatres6 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres7 ctatres6 ctatres7 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres8 ctatres7 ctatres8 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres9 ctatres8 ctatres9 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same
xctatres10 ctatres9 vss vss sky130_fd_pr__res_high_po w=0.35 l=50  $ same

* DAC reference bank, 57 units carry the reference current
* Each unit is two devices in series. Single devices run deep enough in weak
* inversion that their mismatch gave a DNL near 0.4 LSB at ss -40 C.
xrefcas unitgate pcasc refdrain vdd sky130_fd_pr__pfet_01v8 w=23.94 l=0.5 nf=1 ad=6.9426 as=6.9426 pd=48.46 ps=48.46  $ 0.42 um a unit, as every DAC cascode
xref0a ref0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit, 14 nA, LVT for headroom at ss 1.4 V
xref0b refdrain unitgate ref0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref1a ref1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref1b refdrain unitgate ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref2a ref2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref2b refdrain unitgate ref2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref3a ref3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref3b refdrain unitgate ref3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref4a ref4 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref4b refdrain unitgate ref4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref5a ref5 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref5b refdrain unitgate ref5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref6a ref6 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref6b refdrain unitgate ref6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref7a ref7 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref7b refdrain unitgate ref7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref8a ref8 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref8b refdrain unitgate ref8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref9a ref9 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref9b refdrain unitgate ref9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref10a ref10 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref10b refdrain unitgate ref10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref11a ref11 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref11b refdrain unitgate ref11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref12a ref12 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref12b refdrain unitgate ref12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref13a ref13 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref13b refdrain unitgate ref13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref14a ref14 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref14b refdrain unitgate ref14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref15a ref15 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref15b refdrain unitgate ref15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref16a ref16 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref16b refdrain unitgate ref16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref17a ref17 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref17b refdrain unitgate ref17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref18a ref18 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref18b refdrain unitgate ref18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref19a ref19 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref19b refdrain unitgate ref19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref20a ref20 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref20b refdrain unitgate ref20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref21a ref21 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref21b refdrain unitgate ref21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref22a ref22 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref22b refdrain unitgate ref22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref23a ref23 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref23b refdrain unitgate ref23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref24a ref24 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref24b refdrain unitgate ref24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref25a ref25 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref25b refdrain unitgate ref25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref26a ref26 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref26b refdrain unitgate ref26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref27a ref27 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref27b refdrain unitgate ref27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref28a ref28 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref28b refdrain unitgate ref28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref29a ref29 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref29b refdrain unitgate ref29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref30a ref30 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref30b refdrain unitgate ref30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref31a ref31 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref31b refdrain unitgate ref31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref32a ref32 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref32b refdrain unitgate ref32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref33a ref33 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref33b refdrain unitgate ref33 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref34a ref34 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref34b refdrain unitgate ref34 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref35a ref35 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref35b refdrain unitgate ref35 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref36a ref36 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref36b refdrain unitgate ref36 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref37a ref37 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref37b refdrain unitgate ref37 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref38a ref38 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref38b refdrain unitgate ref38 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref39a ref39 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref39b refdrain unitgate ref39 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref40a ref40 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref40b refdrain unitgate ref40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref41a ref41 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref41b refdrain unitgate ref41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref42a ref42 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref42b refdrain unitgate ref42 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref43a ref43 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref43b refdrain unitgate ref43 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref44a ref44 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref44b refdrain unitgate ref44 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref45a ref45 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref45b refdrain unitgate ref45 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref46a ref46 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref46b refdrain unitgate ref46 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref47a ref47 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref47b refdrain unitgate ref47 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref48a ref48 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref48b refdrain unitgate ref48 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref49a ref49 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref49b refdrain unitgate ref49 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref50a ref50 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref50b refdrain unitgate ref50 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref51a ref51 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref51b refdrain unitgate ref51 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref52a ref52 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref52b refdrain unitgate ref52 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref53a ref53 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref53b refdrain unitgate ref53 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref54a ref54 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref54b refdrain unitgate ref54 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref55a ref55 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref55b refdrain unitgate ref55 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref56a ref56 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xref56b refdrain unitgate ref56 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same

* A set bit steers its units into folda, which lowers out.

* bit 0, one unit
xb0u0a b0u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xb0u0b b0drain unitgate b0u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb0cas b0out pcasc b0drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42 um a unit
xb0a folda t0p b0out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb0b foldb t0b b0out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 1, two units
xb1u0a b1u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xb1u0b b1drain unitgate b1u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb1u1a b1u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb1u1b b1drain unitgate b1u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb1cas b1out pcasc b1drain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.42 um a unit
xb1a folda t1p b1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb1b foldb t1b b1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 2, four units
xb2u0a b2u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xb2u0b b2drain unitgate b2u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u1a b2u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u1b b2drain unitgate b2u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u2a b2u2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u2b b2drain unitgate b2u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u3a b2u3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2u3b b2drain unitgate b2u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb2cas b2out pcasc b2drain vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 0.42 um a unit
xb2a folda t2p b2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb2b foldb t2b b2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* bit 3, eight units
xb3u0a b3u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xb3u0b b3drain unitgate b3u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u1a b3u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u1b b3drain unitgate b3u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u2a b3u2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u2b b3drain unitgate b3u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u3a b3u3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u3b b3drain unitgate b3u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u4a b3u4 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u4b b3drain unitgate b3u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u5a b3u5 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u5b b3drain unitgate b3u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u6a b3u6 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u6b b3drain unitgate b3u6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u7a b3u7 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3u7b b3drain unitgate b3u7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xb3cas b3out pcasc b3drain vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 0.42 um a unit
xb3a folda t3p b3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xb3b foldb t3b b3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 1, sixteen units
xs1u0a s1u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xs1u0b s1drain unitgate s1u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u1a s1u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u1b s1drain unitgate s1u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u2a s1u2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u2b s1drain unitgate s1u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u3a s1u3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u3b s1drain unitgate s1u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u4a s1u4 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u4b s1drain unitgate s1u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u5a s1u5 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u5b s1drain unitgate s1u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u6a s1u6 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u6b s1drain unitgate s1u6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u7a s1u7 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u7b s1drain unitgate s1u7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u8a s1u8 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u8b s1drain unitgate s1u8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u9a s1u9 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u9b s1drain unitgate s1u9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u10a s1u10 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u10b s1drain unitgate s1u10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u11a s1u11 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u11b s1drain unitgate s1u11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u12a s1u12 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u12b s1drain unitgate s1u12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u13a s1u13 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u13b s1drain unitgate s1u13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u14a s1u14 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u14b s1drain unitgate s1u14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u15a s1u15 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1u15b s1drain unitgate s1u15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs1cas s1out pcasc s1drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs1a folda seg1 s1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs1b foldb seg1b s1out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 2, sixteen units
xs2u0a s2u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xs2u0b s2drain unitgate s2u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u1a s2u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u1b s2drain unitgate s2u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u2a s2u2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u2b s2drain unitgate s2u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u3a s2u3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u3b s2drain unitgate s2u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u4a s2u4 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u4b s2drain unitgate s2u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u5a s2u5 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u5b s2drain unitgate s2u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u6a s2u6 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u6b s2drain unitgate s2u6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u7a s2u7 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u7b s2drain unitgate s2u7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u8a s2u8 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u8b s2drain unitgate s2u8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u9a s2u9 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u9b s2drain unitgate s2u9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u10a s2u10 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u10b s2drain unitgate s2u10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u11a s2u11 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u11b s2drain unitgate s2u11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u12a s2u12 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u12b s2drain unitgate s2u12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u13a s2u13 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u13b s2drain unitgate s2u13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u14a s2u14 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u14b s2drain unitgate s2u14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u15a s2u15 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2u15b s2drain unitgate s2u15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs2cas s2out pcasc s2drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs2a folda t5p s2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs2b foldb t5b s2out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* segment 3, sixteen units
xs3u0a s3u0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xs3u0b s3drain unitgate s3u0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u1a s3u1 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u1b s3drain unitgate s3u1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u2a s3u2 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u2b s3drain unitgate s3u2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u3a s3u3 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u3b s3drain unitgate s3u3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u4a s3u4 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u4b s3drain unitgate s3u4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u5a s3u5 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u5b s3drain unitgate s3u5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u6a s3u6 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u6b s3drain unitgate s3u6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u7a s3u7 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u7b s3drain unitgate s3u7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u8a s3u8 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u8b s3drain unitgate s3u8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u9a s3u9 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u9b s3drain unitgate s3u9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u10a s3u10 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u10b s3drain unitgate s3u10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u11a s3u11 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u11b s3drain unitgate s3u11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u12a s3u12 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u12b s3drain unitgate s3u12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u13a s3u13 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u13b s3drain unitgate s3u13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u14a s3u14 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u14b s3drain unitgate s3u14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u15a s3u15 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3u15b s3drain unitgate s3u15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xs3cas s3out pcasc s3drain vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 0.42 um a unit
xs3a folda seg3 s3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xs3b foldb seg3b s3out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same

* half unit, into foldb while calibrating, otherwise to vss
xhalfu0a halfu0 unitgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
xhalfu0b halfdrain unitgate halfu0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same
xhalfcas halfout pcasc halfdrain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42 um a unit
xhalfon foldb halfp halfout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xhalfoff vss halfb halfout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
.ends ota
