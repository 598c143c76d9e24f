* Navrix OTA offset: calibration with the logic, then operating points with the code held
* planted: an input offset in mV added by the bench, for the cases beyond the part's own offset
* tcheck: a second temperature at which the code found is read again, when check=1
.param planted=0 check=0 tcheck=27
.csparam vddc={vdd}
.csparam planted={planted}
.csparam check={check}
.csparam tcheck={tcheck}

* supply, already settled
vsup vdd 0 {vdd}

* clock and reset through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} 1.4u 5n 5n 995n 2u)
rclk clksource clk 1k
* A short high level at the start gives Icarus the edge that applies its asynchronous reset.
vrst rstsource 0 pwl(0 {vdd} 10n {vdd} 15n 0 0.2u 0 0.205u {vdd})
rrst rstsource rst_n 1k
crst rst_n 0 5f

* short wait
* The supply is settled from the start, so the logic counts the first ten edges of its
* 12-cycle wait for the bias on a 10 MHz clock of its own. The analog part meanwhile sits in
* preset, then runs the last wait cycle as the circuit does, and the MSB trial starts at 3.4 us.
vwait waitclock 0 pulse(0 {vdd} 0.3u 5n 5n 45n 0.1u 10)
bclock logicclock 0 v = max(v(clk), v(waitclock))

* calibration logic
abridgein [logicclock rst_n cmp] [clk_d rst_n_d cmp_d] bridgein
* Equal thresholds: a band between them passes X, which Icarus counts as a second edge.
.model bridgein adc_bridge(in_low=0.7 in_high=0.7)
alogic [clk_d rst_n_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] navrix_cal
.model navrix_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/navrix_cal.vvp"]
abridgeout [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] [l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_half l_cal done sat] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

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
xswitches vdd 0 ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb calbuf calb preset presetb sc_array
xcaps ts b1 b2 b3 0 sc_array_caps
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

* KLU runs these whole-circuit transients about a fifth faster than the default solver.
* ngspice cuts trtol to 1 when the deck holds XSPICE devices, which triples the time points.
* With trtol 7 one solver step can throw the comparator's latch into its other state while
* none of its inputs moves (slow, -40 C near the preset edge, and ff, 1.4 V, -40 C at a
* clock edge), so trtol 3 is used, with Gear integration and steps of at most 10 ns. It costs
* about 5 % more than trtol 7.
* The comparator's latch nodes hold a few fC, under the default chgtol of 10 fC, so the
* truncation test did not see them jump: in a mismatch sample at slow a decided comparator
* flipped in one step at the preset edge and the search ended 16 codes low. With chgtol
* 1e-15 that decision holds, at about 1.6 times the CPU.
.option klu xtrtol=3 method=gear chgtol=1e-15

.control
set num_threads=1
save v(done) v(sat) v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5) v(inp) v(vout)

* calibration
* done rises at 17.4 us, so the run stops soon after it.
tran 10n 17.9u 0 10n
let threshold = vddc/2
meas tran done_t when v(done)=$&threshold rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"

* code found
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(l_t$bit) at=17.8u
  if level gt threshold
    let code = code + weight
  end
  let weight = weight*2
end
echo "code = $&code"
meas tran sat_v find v(sat) at=17.8u
let sat = sat_v gt threshold
echo "sat = $&sat"

* reads with the code held
* Each read prints the offset left at one code in mV, planted offset included. Counters are
* variables, since every operating point starts a plot of its own. The co-simulation has ended
* by now, and ngspice warns at each read that its port counts are mismatched. The hold
* sources keep its outputs out of the circuit.
let below = code - 1
if below lt 0
  let below = 0
end
let above = code + 1
if above gt 63
  let above = 63
end
set codes = ( "$&code" 32 "$&below" "$&above" )
set names = ( residual_signed_mv raw_mv residual_below_mv residual_above_mv )
if check gt 0.5
  set codes = ( $codes "$&code" )
  set names = ( $names residual_check_signed_mv )
end
alter vhold dc=1
* Plain Newton never converges here, so each read skips it and starts with gmin stepping.
option noopiter
set index = 0
foreach held $codes
  let next = $index + 1
  set index = "$&next"
  if $index = 5
    option temp=$&tcheck
  end
  let rest = $held
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*vddc
    alter vlevel$bit dc=$&level
    let rest = floor(rest/2)
  end
  op
  let held_vout = v(vout)
  if abs(held_vout - 0.6) gt 1e-3
    echo "Error: the read servo lost the output at code $held (vout $&held_vout V)"
  end
  let reading = (planted/1000 - v(inp))*1e3
  echo "$names[$index] = $&reading"
end
.endc
.end
