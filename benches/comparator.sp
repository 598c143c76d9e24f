Comparator bench, 1 mV decisions both ways, large differentials near the rails

vsup vdd 0 {vdd}

* input common mode
* It follows VBE1 with temperature (0.83 V at -40 C, 0.54 V at 125 C).
bcm cm 0 v = 0.712 - 0.00176*(temper - 27)

* differential input, changed while the clock is low
vdiff diff 0 pwl(0 1m 2.5u 1m 2.505u -1m 4.5u -1m 4.505u 1m 6.5u 1m 6.505u -1m)

* inp near a rail, as the OTA output is during a search step far from the answer
vrail rail 0 pwl(0 0 8.5u 0 8.505u 1 10.5u 1 10.505u -1 12.5u -1 12.505u 1 14.5u 1 14.505u -1)
binp inps 0 v = v(rail) > 0.5 ? {vdd} - 0.03 : (v(rail) < -0.5 ? 0.03 : v(cm) + 0.5*v(diff))
binm inms 0 v = v(cm) - 0.5*v(diff)

* sources and loads
* inp is the OTA output in calibration (about 0.4 pF), and inm is ve1 with C1 and C2 on it.
rinp inps inp 1k
cinp inp 0 0.4p
rinm inms inm 1k
cinm inm 0 4.5p
vclk clks 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clks clk 1k
cq q 0 10f

xdut vdd 0 inp inm clk q comparator

.control
set num_threads=1
save v(vdd) v(clk) v(q) i(vsup)
tran 0.05n 17u
let vhalf = 0.5*v(vdd)[0]

* decisions 200 ns after each rising edge
meas tran q1 find v(q) at=1.2u
meas tran q2 find v(q) at=3.2u
meas tran q3 find v(q) at=5.2u
meas tran q4 find v(q) at=7.2u
meas tran hold1 find v(q) at=2.95u
meas tran hold2 find v(q) at=4.95u
let wrong_decisions = (q1 lt vhalf) + (q2 gt vhalf) + (q3 lt vhalf) + (q4 gt vhalf) + (hold1 lt vhalf) + (hold2 gt vhalf)

* decision time from the clock edge
meas tran tfall trig v(clk) val=$&vhalf rise=1 td=2.5u targ v(q) val=$&vhalf fall=1 td=2.5u
meas tran trise trig v(clk) val=$&vhalf rise=1 td=4.5u targ v(q) val=$&vhalf rise=1 td=4.5u
let delay_ns = 1e9*max(tfall, trise)

* supply current while the clock is low
meas tran iidle avg i(vsup) from=2.6u to=2.95u
let idle_na = 1e9*abs(iidle)

* near the rails, at the decision, late in the evaluate phase and while the clock is low
let rail_wrong_decisions = 0
let edge = 9u
let expected = 1
while edge lt 16u
  foreach offset 200n 990n 1950n
    let at = edge + $offset
    meas tran level find v(q) at=$&at
    if (level gt vhalf) ne expected
      let rail_wrong_decisions = rail_wrong_decisions + 1
    end
  end
  let edge = edge + 2u
  let expected = 1 - expected
end

print wrong_decisions delay_ns idle_na rail_wrong_decisions
.endc
.end
