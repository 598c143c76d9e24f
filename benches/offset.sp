* Navrix OTA offset: calibration on the transistors, then the residual read in unity feedback
.include ../cells/navrix.sp

* planted: an input offset in mV added by the bench, for the cases beyond the part's own offset
.param planted=0
.csparam vddc={vdd}
.csparam planted={planted}

* supply, already settled
vsup vdd 0 {vdd}

* clock and reset through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clksource clk 1k
* A short high level at the start gives Icarus the edge that applies its asynchronous reset.
vrst rstsource 0 pwl(0 {vdd} 10n {vdd} 15n 0 2u 0 2.005u {vdd})
rrst rstsource rst_n 1k
crst rst_n 0 5f

* calibration logic
abridgein [clk rst_n cmp] [clk_d rst_n_d cmp_d] bridgein
* Equal thresholds: a band between them passes X, which Icarus counts as a second edge.
.model bridgein adc_bridge(in_low=0.7 in_high=0.7)
alogic [clk_d rst_n_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] navrix_cal
.model navrix_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/navrix_cal.vvp"]
abridgeout [t5_d t4_d t3_d t2_d t1_d t0_d half_d cal_d done_d sat_d] [l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_half cal done sat] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* After 50 us the code is forced to mid-scale (100000, half off) to read the untrimmed offset.
vmid mid 0 pwl(0 0 50u 0 50.01u 1)
bt0 t0 0 v = v(mid) > 0.5 ? 0 : v(l_t0)
bt1 t1 0 v = v(mid) > 0.5 ? 0 : v(l_t1)
bt2 t2 0 v = v(mid) > 0.5 ? 0 : v(l_t2)
bt3 t3 0 v = v(mid) > 0.5 ? 0 : v(l_t3)
bt4 t4 0 v = v(mid) > 0.5 ? 0 : v(l_t4)
bt5 t5 0 v = v(mid) > 0.5 ? vdd : v(l_t5)
bhalf half 0 v = v(mid) > 0.5 ? 0 : v(l_half)

* blocks of the calibration loop, as in the top level less the capacitor array
xbias vdd 0 pbias pcasc nbias ncasc bias
xpnp vdd 0 pbias pcasc ve1 ve8 pnp_core
xphases vdd 0 clk cal calbuf calb p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cmpclk preset presetb phases
xswitches vdd 0 ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb calbuf calb preset presetb sc_array
xota vdd 0 inp inm vout pbias pcasc nbias ncasc t0 t1 t2 t3 t4 t5 half ota
xcomparator vdd 0 vout ve1 cmpclk cmp comparator
xchold vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cload vref 0 5p
* The output load is held at 0.6 V until done rises, so that sh does not dump a stale charge
* onto vout when the loop is released. The switch then opens and loads nothing.
vpreset preset_level 0 0.6
spreset vref preset_level 0 done loadswitch
.model loadswitch sw(vt=-0.9 vh=0.05 ron=1k roff=1e15)
cwvout vout 0 20f
cwve1 ve1 0 30f

* The summing node is held at ground, in place of the integrator's virtual ground.
vx x 0 0

* Once done has risen, the non-inverting input is fed back from vout through an ideal inverting
* stage of gain 0.3 about 0.6 V, clamped to 50 mV. The OTA then holds vout near 0.6 V, and the
* input needed, less the planted offset, is the residual offset to within 1/(0.3 A).
bservo servo 0 v = planted/1000 + ((v(done) > vdd/2) ? max(-0.05, min(0.05, 0.3*(0.6 - v(vout)))) : 0)
rservo servo inp 1k

* KLU runs these whole-circuit transients about a fifth faster than the default solver.
* ngspice cuts trtol to 1 when the deck holds XSPICE devices, which triples the time points.
* The logic's bridges have their own breakpoints, so the analog default of 7 is restored.
.option klu xtrtol=7

.control
set num_threads=1
save v(inp) v(done) v(sat) v(l_t0) v(l_t1) v(l_t2) v(l_t3) v(l_t4) v(l_t5)
tran 10n 60u 0 20n
let threshold = vddc/2
meas tran done_t when v(done)=$&threshold rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"

* residual after calibration, then untrimmed at mid-scale
meas tran servo_cal avg v(inp) from=46u to=50u
meas tran servo_mid avg v(inp) from=56u to=60u
let residual_mv = abs(servo_cal - planted/1000)*1e3
let raw_mv = (planted/1000 - servo_mid)*1e3
echo "residual_mv = $&residual_mv"
echo "raw_mv = $&raw_mv"

* code found
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(l_t$bit) at=49u
  if level gt threshold
    let code = code + weight
  end
  let weight = weight*2
end
echo "code = $&code"
meas tran sat_v find v(sat) at=49u
let sat = sat_v gt threshold
echo "sat = $&sat"
.endc
.end
