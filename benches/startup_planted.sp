* Navrix start-up with a planted offset: supply ramp and calibration of the top level
* planted: an input offset in mV in series with the OTA's non-inverting input
.param tramp=10u planted=0
.csparam tramp={tramp}
.csparam vddc={vdd}

* supply, 10 us ramp
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* clock and reset through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} {tramp} 5n 5n 995n 2u)
rclk clksource clk 1k
* A short high level at the start gives Icarus the edge that applies its asynchronous reset.
vrst rstsource 0 pwl(0 {vdd} 10n {vdd} 15n 0 {tramp+2u} 0 {tramp+2u+5n} {vdd})
rrst rstsource rst_n 1k
crst rst_n 0 5f

* calibration logic
abridgein [clk rst_n cmp] [clk_d rst_n_d cmp_d] bridgein
* Equal thresholds: a band between them passes X, which Icarus counts as a second edge.
.model bridgein adc_bridge(in_low=0.7 in_high=0.7)
alogic [clk_d rst_n_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] navrix_cal
.model navrix_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/navrix_cal.vvp"]
abridgeout [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] [t5 t4 t3 t2 t1 t0 half cal done sat] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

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

vplanted inp 0 {planted/1000}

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
save v(done) v(sat) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 10n 50u 0 10n

* calibration
let threshold = vddc/2
meas tran done_t when v(done)=$&threshold rise=1
let done_us = (done_t - tramp)*1e6
echo "done_us = $&done_us"

* trim code
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level find v($bit) at=49.9u
  if level gt threshold
    let code = code + weight
  end
  let weight = weight*2
end
echo "code = $&code"
meas tran sat_v find v(sat) at=49.9u
let sat = sat_v gt threshold
echo "sat = $&sat"
.endc
.end
