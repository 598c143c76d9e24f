Navrix bias start-up after a 10 us and a 1 ms supply ramp
.param tramp=10u

* supply, one ammeter a block
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vibias vdd vddbias 0
vicore vdd vddcore 0

xbias vddbias 0 pbias pcasc nbias ncasc bias
xcore vddcore 0 pbias pcasc ve1 ve8 pnp_core

* stand-in for the OTA's share of the gate lines, also the unit current probes
.subckt pload vdd pbias pcasc drain
xs source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc drain pcasc source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt nload vss nbias ncasc drain
xs source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc drain ncasc source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xpload0 vdd pbias pcasc pdrain pload
xpload1 vdd pbias pcasc pdrain pload
xpload2 vdd pbias pcasc pdrain pload
xpload3 vdd pbias pcasc pdrain pload
xpload4 vdd pbias pcasc pdrain pload
xpload5 vdd pbias pcasc pdrain pload
xpload6 vdd pbias pcasc pdrain pload
xpload7 vdd pbias pcasc pdrain pload
xpload8 vdd pbias pcasc pdrain pload
xpload9 vdd pbias pcasc pdrain pload
xpload10 vdd pbias pcasc pdrain pload
xpload11 vdd pbias pcasc pdrain pload
xnload0 0 nbias ncasc ndrain nload
xnload1 0 nbias ncasc ndrain nload
xnload2 0 nbias ncasc ndrain nload
xnload3 0 nbias ncasc ndrain nload
xnload4 0 nbias ncasc ndrain nload
xnload5 0 nbias ncasc ndrain nload
xnload6 0 nbias ncasc ndrain nload
xnload7 0 nbias ncasc ndrain nload
vpdrain pdrain 0 0.6
vndrain vdd ndrain 0

.control
set num_threads=1
save vdd ve1 ve8 pbias pcasc nbias ncasc i(vicore) i(vibias) i(vpdrain) i(vndrain) xcore.s1 xnload0.source

* fast ramp, final value from the last 10 us
* A core that ends below 3 uA has not started, and is timed as the whole 100 us after the ramp,
* so the row fails on its figure.
tran 20n 110u uic
let icore=i(vicore)
meas tran final_fast avg icore from=100u to=110u
let outside=abs(icore/(final_fast+1e-15)-1) gt 0.05
let late_fast=vecmax(time*outside)-10u
if final_fast lt 3u
  let late_fast=100u
end
set late_fast=$&late_fast
meas tran idd avg i(vibias) from=100u to=110u
meas tran punit avg i(vpdrain) from=100u to=110u
meas tran nunit avg i(vndrain) from=100u to=110u
meas tran vbe1 avg v(ve1) from=100u to=110u
meas tran vbe8 avg v(ve8) from=100u to=110u
meas tran vsupply avg v(vdd) from=100u to=110u
meas tran psource avg v(xcore.s1) from=100u to=110u
meas tran nsource avg v(xnload0.source) from=100u to=110u
meas tran pbias_v avg v(pbias) from=100u to=110u
meas tran pcasc_v avg v(pcasc) from=100u to=110u
meas tran nbias_v avg v(nbias) from=100u to=110u
meas tran ncasc_v avg v(ncasc) from=100u to=110u
let start_fast_us=abs(1e6*(late_fast gt 0)*late_fast)
let idd_ua=1e6*idd
let icore_ua=1e6*final_fast
let punit_ua=1e6*punit/12
let nunit_ua=1e6*nunit/8
let vbe1_v=vbe1
let dvbe_mv=1e3*(vbe1-vbe8)
let psource_vsd_v=vsupply-psource
let nsource_vds_v=nsource
print start_fast_us idd_ua icore_ua punit_ua nunit_ua vbe1_v dvbe_mv psource_vsd_v nsource_vds_v

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.1m uic
let icore=i(vicore)
meas tran final_slow avg icore from=1.09m to=1.1m
let outside=abs(icore/(final_slow+1e-15)-1) gt 0.05
let late_slow=vecmax(time*outside)-1m
if final_slow lt 3u
  let late_slow=100u
end
let start_slow_us=abs(1e6*(late_slow gt 0)*late_slow)

* worse of the two, never below zero
let late_fast=$late_fast
let late=(late_fast gt late_slow)*late_fast+(late_fast le late_slow)*late_slow
let start_us=abs(1e6*(late gt 0)*late)
print start_slow_us start_us
.endc
.end
