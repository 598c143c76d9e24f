* Navrix with its trim code held, over temperature
.include ../cells/navrix.sp

.param tramp=10u bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1
.csparam tramp={tramp}
.csparam vddc={vdd}

* supply, 10 us ramp
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* clock through 1 kOhm, 5 ns edges
vclk clksource 0 pulse(0 {vdd} {tramp} 5n 5n 995n 2u)
rclk clksource clk 1k

* The logic's register is stood in for by these levels: the code found at calibration, half and
* cal low, as after done.
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}
vt4 t4 0 {bit4*vdd}
vt5 t5 0 {bit5*vdd}
vhalf half 0 0
vcal cal 0 0

* the IP and its load
xdut vdd 0 clk cal t0 t1 t2 t3 t4 t5 half cmp vref navrix
cload vref 0 5p

* KLU runs these whole-circuit transients about a fifth faster than the default solver.
.option klu

.control
set num_threads=1
save v(vref)

* Vectors live in the plot of their run, so the readings are kept in variables across runs.
tran 10n 80u 0 20n
meas tran vref_t avg v(vref) from=70u to=80u
echo "vref_v = $&vref_t"
.endc
.end
