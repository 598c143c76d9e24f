* Navrix OTA offset: calibration with the logic; offset_read.sp then reads the code found
* planted: an input offset in mV added by the bench, for the cases beyond the part's own offset
.param planted=0
.csparam vddc={vdd}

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

* the top level, register hold and read servo
.include offset_top.inc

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
.endc
.end
