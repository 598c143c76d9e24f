* Navrix calibration compare against the closed-loop offset, at one held code
* code: the trial code held; previous: the code before the trial's rising edge
* low, high: planted offsets in mV either side of the compare's flip
.param code=49 previous=49 low=5 high=15 steps=14 maxstep=50n
.csparam vddc={vdd}
.csparam low={low}
.csparam high={high}
.csparam steps={steps}
.csparam maxstep={maxstep}

vsup vdd 0 {vdd}

* clock through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clksource clk 1k

* register
* The trial code replaces the previous one about 5 ns after the rising edge, as the logic's
* register does through its bridges. A read with hold high sees the trial code alone.
vstep step 0 pwl(0 0 1.004u 0 1.006u 1)
vhold hold 0 0
.param bit0a={previous - 2*floor(previous/2)} bit0b={code - 2*floor(code/2)}
.param bit1a={floor(previous/2) - 2*floor(previous/4)} bit1b={floor(code/2) - 2*floor(code/4)}
.param bit2a={floor(previous/4) - 2*floor(previous/8)} bit2b={floor(code/4) - 2*floor(code/8)}
.param bit3a={floor(previous/8) - 2*floor(previous/16)} bit3b={floor(code/8) - 2*floor(code/16)}
.param bit4a={floor(previous/16) - 2*floor(previous/32)} bit4b={floor(code/16) - 2*floor(code/32)}
.param bit5a={floor(previous/32) - 2*floor(previous/64)} bit5b={floor(code/32) - 2*floor(code/64)}
bt0 t0 0 v = {vdd}*({bit0a} + ({bit0b} - {bit0a})*max(v(step), v(hold)))
bt1 t1 0 v = {vdd}*({bit1a} + ({bit1b} - {bit1a})*max(v(step), v(hold)))
bt2 t2 0 v = {vdd}*({bit2a} + ({bit2b} - {bit2a})*max(v(step), v(hold)))
bt3 t3 0 v = {vdd}*({bit3a} + ({bit3b} - {bit3a})*max(v(step), v(hold)))
bt4 t4 0 v = {vdd}*({bit4a} + ({bit4b} - {bit4a})*max(v(step), v(hold)))
bt5 t5 0 v = {vdd}*({bit5a} + ({bit5b} - {bit5a})*max(v(step), v(hold)))
vhalf half 0 {vdd}
vcal cal 0 {vdd}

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

* planted offset and read servo, as in offset_top.inc
* The read holds vout at the target, 0.6 V as in closed loop, or ve1 as in the compare.
vplanted plant 0 0
vtarget target 0 0.6
binp inp 0 v = v(plant) + (v(hold) > 0.5 ? max(-0.05, min(0.05, 100*(v(target) - v(vout)))) : 0)
sx x 0 hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* Gear integration, as in the offset bench: with the trapezoidal rule a step across the preset
* edge can flip a comparator that has already decided.
.option klu method=gear

.control
set num_threads=1
save v(cmp) v(inp) v(vout) v(ve1) v(target)

* compare at both ends
* A trial starts from the preset state (clk low), integrates while clk is high from 1 to 2 us,
* and the comparator decides on the falling edge. The logic reads cmp at 3 us.
set ends = ( "$&low" "$&high" )
set decisions = ( )
foreach end $ends
  let planted_v = $end/1000
  alter vplanted dc=$&planted_v
  tran 10n 2.9u 0 $&maxstep
  meas tran decision find v(cmp) at=2.9u
  let more = decision gt vddc/2
  set decisions = ( $decisions "$&more" )
end
if $decisions[1] = 1
  echo "Error: the compare asks for more code already at $&low mV"
end
if $decisions[2] = 0
  echo "Error: the compare asks for less code still at $&high mV"
end

* bisection on the planted offset
set below = "$&low"
set above = "$&high"
set step = 0
while $step < $&steps
  let middle = ($below + $above)/2
  set middle = "$&middle"
  let planted_v = middle/1000
  alter vplanted dc=$&planted_v
  tran 10n 2.9u 0 $&maxstep
  meas tran decision find v(cmp) at=2.9u
  if decision gt vddc/2
    set above = $middle
  else
    set below = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let flip_mv = ($below + $above)/2
let resolution_mv = $above - $below
echo "flip_mv = $&flip_mv"
echo "resolution_mv = $&resolution_mv"
set flip = "$&flip_mv"

* closed-loop offset at the trial code, read at the flip
* The reading is linear in the planted offset, so the zero lies at the flip less the reading.
alter vcal dc=0
alter vhold dc=1
let planted_v = $flip/1000
alter vplanted dc=$&planted_v
set names = ( zero_half_mv zero_mv zero_half_ve1_mv )
set halves = ( "$&vddc" 0 "$&vddc" )
set index = 0
foreach level $halves
  let next = $index + 1
  set index = "$&next"
  alter vhalf dc=$level
  if $index = 3
    alter vtarget dc=$target_ve1
  end
  op
  let held_vout = v(vout) - v(target)
  if abs(held_vout) gt 1e-3
    echo "Error: the read servo lost the output (vout $&held_vout V from its target)"
  end
  let reading = ($flip/1000 - v(inp))*1e3
  let zero = $flip - reading
  echo "$names[$index] = $&zero"
  if $index = 1
    set zero_half = "$&zero"
    let ve1_level = v(ve1)
    set target_ve1 = "$&ve1_level"
  end
  if $index = 3
    set zero_half_ve1 = "$&zero"
  end
end
let difference_mv = $flip - $zero_half
echo "difference_mv = $&difference_mv"

* split of the difference
* The output level (0.6 V against ve1) accounts for the first part. The rest comes from the
* compare itself, its preset release, the comparator and the code step.
let level_part_mv = $zero_half_ve1 - $zero_half
let compare_part_mv = $flip - $zero_half_ve1
echo "level_part_mv = $&level_part_mv"
echo "compare_part_mv = $&compare_part_mv"
.endc
.end
