Phases bench, non-overlap, early phases and calibration hold

vsup vdd 0 {vdd}

* clock stops low after nine cycles so that the idle current can be read
vclk clks 0 pulse(0 {vdd} 1u 5n 5n 995n 2u 9)
rclk clks clk 1k

* cal rises while clk is low and falls just after a rising edge, as the logic drives it
vcal cals 0 pwl(0 0 4.5u 0 4.505u {vdd} 11.01u {vdd} 11.015u 0)
rcal cals cal 1k

xdut vdd 0 clk cal calbuf calb p1 p1b p1e p1eb p2 p2b p2e p2eb sh shb cmpclk preset presetb phases

* switch gate loads, the largest expected on every phase line
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1e p1e 0 0.5p
cp1eb p1eb 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2eb 0 0.5p
csh sh 0 0.2p
cshb shb 0 0.2p
cpre preset 0 0.1p
cpreb presetb 0 0.1p
ccal calbuf 0 0.2p
ccalb calb 0 0.2p

* comparator on cmpclk
vcm cm 0 0.7
ccmp cmpclk 0 20f
xcmp vdd 0 cm cm cmpclk q comparator

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(sh) v(preset) v(cmpclk) i(vsup)
tran 0.5n 19.5u
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]

* levels while cal holds phase 1, at clk high (7.5 us) and low (8.5 us, where sh follows preset)
meas tran a1 find v(p1) at=7.5u
meas tran a2 find v(p1e) at=7.5u
meas tran a3 find v(p2) at=7.5u
meas tran a4 find v(p2e) at=7.5u
meas tran a5 find v(sh) at=7.5u
meas tran a6 find v(cmpclk) at=7.5u
meas tran a7 find v(preset) at=7.5u
meas tran b1 find v(p1) at=8.5u
meas tran b2 find v(p1e) at=8.5u
meas tran b3 find v(p2) at=8.5u
meas tran b4 find v(p2e) at=8.5u
meas tran b5 find v(sh) at=8.5u
meas tran b6 find v(cmpclk) at=8.5u
meas tran b7 find v(preset) at=8.5u
let cal_errors = (a1 lt vh) + (a2 lt vh) + (a3 gt vh) + (a4 gt vh) + (a5 gt vh) + (a6 gt vh) + (a7 gt vh)
let cal_errors = cal_errors + (b1 lt vh) + (b2 lt vh) + (b3 gt vh) + (b4 gt vh) + (b5 lt vh) + (b6 lt vh) + (b7 lt vh)

* levels in normal operation, phase 1 at 13.5 us and phase 2 at 14.5 us
meas tran c1 find v(p1) at=13.5u
meas tran c2 find v(p2) at=13.5u
meas tran c3 find v(sh) at=13.5u
meas tran c4 find v(cmpclk) at=13.5u
meas tran c5 find v(preset) at=13.5u
meas tran d1 find v(p1) at=14.5u
meas tran d2 find v(p2) at=14.5u
meas tran d3 find v(sh) at=14.5u
meas tran d4 find v(cmpclk) at=14.5u
meas tran d5 find v(preset) at=14.5u
meas tran p1min min v(p1) from=10.9u to=11.9u
let level_errors = cal_errors + (c1 lt vh) + (c2 gt vh) + (c3 lt vh) + (c4 gt vh) + (c5 gt vh)
let level_errors = level_errors + (d1 gt vh) + (d2 lt vh) + (d3 gt vh) + (d4 gt vh) + (d5 gt vh) + (p1min lt vh)

* non-overlap at half supply
meas tran nov12 trig v(p1) val=$&vh fall=1 td=13.9u targ v(p2) val=$&vh rise=1 td=13.9u
meas tran nov21 trig v(p2) val=$&vh fall=1 td=14.9u targ v(p1) val=$&vh rise=1 td=14.9u
meas tran entry trig v(p2) val=$&vh fall=1 td=4.4u targ v(p1) val=$&vh rise=1 td=4.4u
let nonoverlap_ns = 1e9*min(nov12, nov21)
let entry_gap_ns = 1e9*entry

* early phases and the output sample switch
meas tran early1 trig v(p1e) val=$&vh fall=1 td=13.9u targ v(p1) val=$&vh fall=1 td=13.9u
meas tran early2 trig v(p2e) val=$&vh fall=1 td=14.9u targ v(p2) val=$&vh fall=1 td=14.9u
meas tran erise trig v(p1) val=$&vh rise=1 td=14.9u targ v(p1e) val=$&vh rise=1 td=14.9u
meas tran shlead trig v(sh) val=$&vh fall=1 td=13.9u targ v(p1) val=$&vh fall=1 td=13.9u
meas tran shgap trig v(p2) val=$&vh fall=1 td=14.9u targ v(sh) val=$&vh rise=1 td=14.9u
let early_min_ns = 1e9*min(early1, early2)
let early_max_ns = 1e9*max(early1, early2)
let early_rise_ns = 1e9*erise
let sh_lead_ns = 1e9*shlead
let sh_gap_ns = 1e9*shgap

* comparator clock and preset, from the clk input at half supply
meas tran prerise trig v(clk) val=$&vh fall=1 td=7.9u targ v(preset) val=$&vh rise=1 td=7.9u
meas tran prefall trig v(clk) val=$&vh rise=1 td=8.9u targ v(preset) val=$&vh fall=1 td=8.9u
meas tran ckrise trig v(clk) val=$&vh fall=1 td=7.9u targ v(cmpclk) val=$&vh rise=1 td=7.9u
meas tran ckfall trig v(clk) val=$&vh rise=1 td=8.9u targ v(cmpclk) val=$&vh fall=1 td=8.9u
let preset_delay_ns = 1e9*prerise
let preset_fall_ns = 1e9*prefall
let cmpclk_delay_ns = 1e9*max(ckrise, ckfall)

* edges of p1 and p2, 10 to 90%, into 0.5 pF
meas tran e1 trig v(p1) val=$&v10 rise=1 td=14.9u targ v(p1) val=$&v90 rise=1 td=14.9u
meas tran e2 trig v(p1) val=$&v90 fall=1 td=13.9u targ v(p1) val=$&v10 fall=1 td=13.9u
meas tran e3 trig v(p2) val=$&v10 rise=1 td=13.9u targ v(p2) val=$&v90 rise=1 td=13.9u
meas tran e4 trig v(p2) val=$&v90 fall=1 td=14.9u targ v(p2) val=$&v10 fall=1 td=14.9u
let edge_ns = 1e9*max(max(e1, e2), max(e3, e4))

* supply current, running over two cycles and idle with the clock stopped
meas tran irun avg i(vsup) from=13u to=17u
meas tran iidle avg i(vsup) from=18.6u to=19.4u
let run_ua = 1e6*abs(irun)
let idle_na = 1e9*abs(iidle)

print level_errors nonoverlap_ns entry_gap_ns early_min_ns early_max_ns early_rise_ns sh_lead_ns sh_gap_ns
print preset_delay_ns preset_fall_ns cmpclk_delay_ns edge_ns run_ua idle_na
.endc
.end
