* Navrix kT/C noise estimate: .noise of the network frozen in each phase
.include ../cells/navrix.sp

.param phase=1
* plate capacitances, read from the array in use before the noise runs, and the integrating capacitor
.include plates.inc
.param c1=1p c2=1p c3=1p ci=3.636p
.csparam c1={c1}
.csparam c2={c2}
.csparam c3={c3}
.csparam ci={ci}

vsup vdd 0 {vdd}

* phase lines held at the state of one phase
.param one={phase < 1.5 ? 1 : 0}
vp1 p1 0 {one*vdd}
vp1b p1b 0 {(1-one)*vdd}
vp1e p1e 0 {one*vdd}
vp1eb p1eb 0 {(1-one)*vdd}
vp2 p2 0 {(1-one)*vdd}
vp2b p2b 0 {one*vdd}
vp2e p2e 0 {(1-one)*vdd}
vp2eb p2eb 0 {one*vdd}
vsh sh 0 {one*vdd}
vshb shb 0 {(1-one)*vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vpreset preset 0 0
vpresetb presetb 0 {vdd}
vcode t5 0 {vdd}
vcode0 t0 0 0
vcode1 t1 0 0
vcode2 t2 0 0
vcode3 t3 0 0
vcode4 t4 0 0
vhalf half 0 0

* analog core of the top level, with the loop closed through Ci
xbias vdd 0 pbias pcasc nbias ncasc bias
xpnp vdd 0 pbias pcasc ve1 ve8 pnp_core
xarray vdd 0 ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cal calb preset presetb sc_array
xota vdd 0 0 inm vout pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half ota
xci1 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 x vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchold vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cload vref 0 5p

* DC path for the floating integrator, far below the band of interest
rdc x vout 1e12

* Charge that phase 1 leaves on the top plate, over C3: what one sample adds to vout before the loop factor.
* A measuring element of the bench only.
bcharge charge 0 v = (c1*(v(ts)-v(b1)) + c2*(v(ts)-v(b2)) + c3*(v(ts)-v(b3)))/c3
vstim stim 0 dc 0 ac 1
rstim stim 0 1meg

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used here.
option sparse

* plates
tran 0.05n 12n
meas tran q1 integ i(vplate_ts) from=0.5n to=3.5n
meas tran q2 integ i(vplate_ts) from=3.5n to=6.5n
meas tran q3 integ i(vplate_ts) from=6.5n to=9.5n
let c1 = abs(q1)
let c2 = abs(q2)
let c3 = abs(q3)
set c3 = "$&c3"
alterparam c1 = $&c1
alterparam c2 = $&c2
alterparam c3 = $&c3
reset
option sparse

* phase 1: charge sampled on the array
op
noise v(charge) vstim dec 10 10 100g

* Vectors live in their plot, so the figure is kept in a variable across the next analysis.
set sample1 = "$&onoise_total"
echo "sample1_v = $sample1"

* phase 2: vout frozen on Ci when the top plate opens
alterparam phase=2
reset
option sparse
op
noise v(vout) vstim dec 10 10 100g

let sample2 = onoise_total
let sample1 = $sample1
echo "sample2_v = $&sample2"

* Phase-1 charge enters vout through the loop factor, phase-2 error directly.
let c3 = $c3
let alpha = c3/(ci + c3)
let variance = sample1^2*alpha/(2 - alpha) + sample2^2/(alpha*(2 - alpha))
let ktc_uvrms = sqrt(variance)*1e6
echo "ktc_uvrms = $&ktc_uvrms"
.endc
.end
