* Navrix bias: beta multiplier, start-up and cascode gate lines
.subckt bias vdd vss pbias pcasc nbias ncasc

* left branch, n-unit diode
xpl pl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-unit
xplc nbias pcasc pl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-unit cascode
xnlc nbias ncasc nl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-unit cascode
xnl nl nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-unit, the 1 of 1:8

* right branch
xpr pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-unit
xprc sense pcasc pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-unit cascode
xnrc sense ncasc nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-unit cascode
xnr nr nbias degen vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ eight n-units, the 8 of 1:8

* degeneration, 5 x 20 kOhm
xr0 degen r1 vss sky130_fd_pr__res_high_po w=0.35 l=18.5 $ 1 uA unit current at tt 27 C
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr4 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=18.5

* The right branch has no diode. At 1.4 V and -40 C a p-unit gate sits only 0.15 V
* above vss, too low for the n cascode, so a follower drives pbias from the branch
* node and holds that node about 0.4 V higher.
xfollow vdd sense pbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT keeps the shift near 0.4 V
xfollowsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA

* Follower loop compensation. The capacitor goes to vdd so that pbias follows supply
* ripple above the loop's bandwidth. Tied to vss it held pbias still, and 20 mV of
* ripple at the clock frequency moved vref by 23 mV through the pnp currents.
xcomp0 zero vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ two 28 um squares, 3.1 pF dominant pole
xcomp1 zero vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xzero0 sense z1 vss sky130_fd_pr__res_high_po w=0.35 l=18.5 $ 100 kOhm zero, over 50 degrees even with 4 pF more on pbias
xzero1 z1 z2 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero2 z2 z3 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero3 z3 z4 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero4 z4 zero vss sky130_fd_pr__res_high_po w=0.35 l=18.5

* pcasc, triode replica of the p-unit source under a cascode replica
xpctop pctop pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drops about 0.27 V at tt
xpcdiode pcasc pcasc pctop vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter cascode at quarter current
xpcsink pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA

* ncasc, long diode stack
xncsource ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA
xncdiode0 ncdiode ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=16 is the longest nfet that runs at ss -40 C
xncdiode1 ncasc ncasc ncdiode vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series for ncasc near 0.97 V

* start-up sense, high while the n side carries less than a third of a p-unit's current
xstartpull pullmid nbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT pair, still on at 1.2 V and -40 C, about 0.1 uA once running
xstartpull2 start nbias pullmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3 $ three n-units against one p-unit: start falls once the n side carries the p-units' current
xstartref start pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-unit without cascode, keeps start high while the cascodes starve the branches

* start-up kick, LVT so that a half-risen start node already pulls
* The capacitor lifts start with a fast supply ramp. Without it start sat at 0.2 to 0.4 V
* during a 10 us ramp, nbias coupled up far enough to release it, and one mismatch sample
* at ss, -40 C crawled out of a low-current state until 30 us after the ramp.
xstartcap start vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF, holds start near vdd while vdd rises
xstartup pbias start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the p-units on
xkickpcasc pcasc start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the p cascodes
xkicksense sense start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the follower

.ends
