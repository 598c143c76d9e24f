* Navrix supply ripple at vref, trim code held
.include ../cells/navrix.sp

* Code 31 is one side of the tie between 31 and 32 that calibration finds at tt, 27 C.
.param fripple=490k ripple=0.02 bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=0
.param fclock=500k tquiet=60u tsettle=60u

* The ripple beats against the nearest clock harmonic. The window holds whole beat periods
* and at least 20 us, and the ripple starts only after a quiet stretch read as the reference.
.param falias={abs(fripple - fclock*floor(fripple/fclock + 0.5))}
.param window={falias > 0 ? ceil(20u*falias - 1e-6)/falias : 20u}
.param tstart={tquiet + tsettle}
.param tstop={tquiet + tsettle + window}
.csparam fripple={fripple}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tquiet={tquiet}
.csparam tsettle={tsettle}

* supply with ripple from tquiet on
vsup vdd 0 sin({vdd} {ripple} {fripple} {tquiet})

* clock through 1 kOhm, 5 ns edges, from a quiet supply
vclk clksource 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clksource clk 1k

* code held as after done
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

* Start near the settled state, since slewing the loop from 0 V would take most of the run.
.ic v(vref)=0.6046 v(xdut.vout)=0.6046 v(xdut.x)=0

.option klu

.control
set num_threads=1
save v(vref) v(xdut.pbias)
tran 10n $&tstop 0 20n

* quiet reference, the 10 cycles before the ripple starts
let quiet_from = tquiet - 20u
meas tran quiet_avg avg v(vref) from=$&quiet_from to=$&tquiet
meas tran quiet_max max v(vref) from=$&quiet_from to=$&tquiet
meas tran quiet_min min v(vref) from=$&quiet_from to=$&tquiet

* with ripple, settled, and from its start for the window check
meas tran ripple_avg avg v(vref) from=$&tstart to=$&tstop
meas tran ripple_max max v(vref) from=$&tstart to=$&tstop
meas tran ripple_min min v(vref) from=$&tstart to=$&tstop
meas tran onset_max max v(vref) from=$&tquiet to=$&tstop
meas tran onset_min min v(vref) from=$&tquiet to=$&tstop

* pbias against its quiet level
meas tran pbias_quiet avg v(xdut.pbias) from=$&quiet_from to=$&tquiet
meas tran pbias_ripple avg v(xdut.pbias) from=$&tstart to=$&tstop

let freq_khz = fripple/1e3
let quiet_pp_mv = (quiet_max - quiet_min)*1e3
let pp_mv = (ripple_max - ripple_min)*1e3
let shift_mv = (ripple_avg - quiet_avg)*1e3
let pbias_shift_mv = (pbias_ripple - pbias_quiet)*1e3
let vref_min = onset_min
let vref_max = onset_max
let rise = onset_max - quiet_avg
let fall = quiet_avg - onset_min
let deviation_mv = 1e3*(rise*(rise ge fall) + fall*(fall gt rise))
let inside = (onset_min ge 0.591) and (onset_max le 0.609)
echo "freq_khz = $&freq_khz"
echo "quiet_v = $&quiet_avg"
echo "quiet_pp_mv = $&quiet_pp_mv"
echo "pp_mv = $&pp_mv"
echo "shift_mv = $&shift_mv"
echo "pbias_shift_mv = $&pbias_shift_mv"
echo "vref_min = $&vref_min"
echo "vref_max = $&vref_max"
echo "deviation_mv = $&deviation_mv"
echo "inside = $&inside"
.endc
.end
