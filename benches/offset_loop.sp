* Navrix offset read at a held code against the summing node of the running loop
* code: the trim code held; planted: an input offset in mV in series with the non-inverting input
.param code=49 planted=10 tstop=24u maxstep=50n
.csparam vddc={vdd}
.csparam planted={planted}
.csparam tstop={tstop}
.csparam maxstep={maxstep}

vsup vdd 0 {vdd}

* clock through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clksource clk 1k

* code held, calibration off
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vhalf half 0 0
vcal cal 0 0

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

* planted offset and read servo, as in the offset bench
vhold hold 0 1
binp inp 0 v = {planted/1000} + (v(hold) > 0.5 ? max(-0.05, min(0.05, 100*(0.6 - v(vout)))) : 0)
sx x 0 hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* The loop starts near its operating point, so the OTA has its full gain from the first cycle.
.ic v(vout)=0.6 v(vref)=0.6 v(x)=0

.option klu

.control
set num_threads=1
save v(x) v(vout) v(vref) v(inp)

* operating-point read
option noopiter
op
let held_vout = v(vout)
if abs(held_vout - 0.6) gt 1e-3
  echo "Error: the read servo lost the output (vout $&held_vout V)"
end
let op_mv = (planted/1000 - v(inp))*1e3
echo "op_mv = $&op_mv"
set op_value = "$&op_mv"

* running loop
* With the loop closed the summing node carries the OTA's input error, planted offset
* included. It is read late in phase 1, where no switch moves, and at the end of phase 2.
alter vhold dc=0
tran 10n $&tstop 0 $&maxstep
let last = tstop - 3e-6
let cycles = 4
let first = last - 2e-6*(cycles - 1)
let phase1_sum = 0
let phase2_sum = 0
let start = first
while start le last + 1e-9
  let from1 = start + 0.7e-6
  let to1 = start + 0.95e-6
  meas tran x1 avg v(x) from=$&from1 to=$&to1
  let at2 = start + 1.98e-6
  meas tran x2 find v(x) at=$&at2
  let phase1_sum = phase1_sum + x1
  let phase2_sum = phase2_sum + x2
  let start = start + 2e-6
end
let loop_phase1_mv = phase1_sum/cycles*1e3
let loop_phase2_mv = phase2_sum/cycles*1e3
echo "loop_phase1_mv = $&loop_phase1_mv"
echo "loop_phase2_mv = $&loop_phase2_mv"
let difference_mv = loop_phase1_mv - $op_value
echo "difference_mv = $&difference_mv"
let until = last + 2e-6
meas tran vref_v avg v(vref) from=$&first to=$&until
.endc
.end
