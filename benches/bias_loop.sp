* Navrix bias follower loop gain with the core and the OTA on the bias lines

vsup vdd 0 {vdd}

* The follower's gate is the cell's only break point, so the cell is copied here with that gate
* brought out as a port. tests/test_bias_loop.py holds the copy to cells/bias.sp.
.subckt bias_opened vdd vss pbias pcasc nbias ncasc sense gate
xpl pl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplc nbias pcasc pl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlc nbias ncasc nl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl nl nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr pr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprc sense pcasc pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrc sense ncasc nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr nr nbias degen vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ eight n-units, the 8 of 1:8
xr0 degen r1 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xr4 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xfollow vdd gate pbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollowsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp0 zero vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcomp1 zero vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xzero0 sense z1 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero1 z1 z2 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero2 z2 z3 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero3 z3 z4 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xzero4 z4 zero vss sky130_fd_pr__res_high_po w=0.35 l=18.5
xpctop pctop pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcdiode pcasc pcasc pctop vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcsink pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncsource ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncdiode0 ncdiode ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncdiode1 ncasc ncasc ncdiode vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartpull pullmid nbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartpull2 start nbias pullmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
xstartref start pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartcap start vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xstartup pbias start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickpcasc pcasc start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkicksense sense start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias_opened

* Middlebrook probes between the branch node and the follower gate
xbias vdd 0 pbias pcasc nbias ncasc sense gate bias_opened
vprobe gate sense dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* pnp core, ve1 with C1 and C2 as in phase 1, ve8 with C2 as in phase 2
xpnp vdd 0 pbias pcasc ve1 ve8 pnp_core
cve1 ve1 0 5.6p
cve8 ve8 0 5.1p

* OTA at mid-scale with Ci, its output held near 0.6 V by a 1 GH choke
vhigh high 0 {vdd}
vlow low 0 0
rt0 high t0 1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
rt4 high t4 1k
rt5 low t5 1k
rhalf low half 1k
xota vdd 0 0 inm out pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half ota
xci1 inm out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 inm out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwx inm 0 10f
cwout out 0 20f
lfb out dc 1G
vfb dc inm 0.6

.control
set num_threads=1
save v(sense) v(gate) i(vprobe)

* voltage injection
alter @vprobe[acmag] = 1
ac dec 40 1 1g
let tv = -v(sense)/v(gate)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let ti = (1 + i(vprobe))/(-i(vprobe))

* loop gain, (Tv Ti - 1)/(Tv + Ti + 2)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)

meas ac gain_db find mag at=1
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain_db"
.endc
.end
