* Navrix preset edge: a decided comparator while the preset switch pulls vout back to ve1
* code: trim code held during the trial; tmax: the transient's maximum step
.include ../cells/navrix.sp
.param code=24 tmax=20n
.csparam vddc={vdd}
.csparam tmax={tmax}

vsup vdd 0 {vdd}

* calibration frozen at one trial
* clk is low until 1 us (preset), high to 2 us (the OTA integrates), then low again, so the
* comparator decides at 2 us and the preset edge follows about 45 ns later.
vclk clksource 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clksource clk 1k
vcal cal 0 {vdd}
vhalf half 0 {vdd}
vt0 t0 0 {vdd*(floor(code/1) % 2)}
vt1 t1 0 {vdd*(floor(code/2) % 2)}
vt2 t2 0 {vdd*(floor(code/4) % 2)}
vt3 t3 0 {vdd*(floor(code/8) % 2)}
vt4 t4 0 {vdd*(floor(code/16) % 2)}
vt5 t5 0 {vdd*(floor(code/32) % 2)}

xdut vdd 0 clk cal t0 t1 t2 t3 t4 t5 half cmp vref navrix
cload vref 0 5p

.option klu method=gear

.control
set num_threads=1
save v(xdut.vout) v(xdut.ve1) v(xdut.cmpclk) v(xdut.preset) v(cmp)
tran 1n 2.6u 0 $&tmax
let threshold = vddc/2

* the trial
meas tran clock_t when v(xdut.cmpclk)=$&threshold rise=1 td=1.5u
meas tran preset_t when v(xdut.preset)=$&threshold rise=1 td=1.5u
meas tran input_decided find v(xdut.vout) at=clock_t
meas tran reference_decided find v(xdut.ve1) at=clock_t
let input_mv = (input_decided - reference_decided)*1e3
echo "input_mv = $&input_mv"

* the decision before the preset edge and through the rest of the low phase
let decided_t = clock_t + 35n
let held_t = clock_t + 0.55u
meas tran decided find v(cmp) at=decided_t
meas tran held_min min v(cmp) from=decided_t to=held_t
let difference = v(xdut.vout) - v(xdut.ve1)
meas tran difference_min min difference from=clock_t to=held_t
let difference_min_mv = difference_min*1e3
echo "difference_min_mv = $&difference_min_mv"
let flipped = (decided gt threshold) and (held_min lt threshold)
let preset_ns = (preset_t - clock_t)*1e9
echo "preset_ns = $&preset_ns"
echo "decided_v = $&decided"
echo "held_min_v = $&held_min"
echo "flipped = $&flipped"
.endc
.end
