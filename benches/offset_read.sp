* Navrix OTA offset read: operating points with the code found by offset.sp held
* The reads run in a process of their own. After a transient with the logic, each operating
* point set up the co-simulation again, and in one clean-clone run two of the 78 offset runs
* stopped in such a setup, every thread waiting on a lock inside the Icarus library (ngspice's
* d_cosim), until the bench's time limit.
* planted: an input offset in mV added by the bench, for the cases beyond the part's own offset
* code: the code found by the calibration
* tcheck: a second temperature at which the code found is read again, when check=1
.param planted=0 code=32 check=0 tcheck=27
.csparam vddc={vdd}
.csparam planted={planted}
.csparam code={code}
.csparam check={check}
.csparam tcheck={tcheck}

* supply, and the clock held low as before its first edge
vsup vdd 0 {vdd}
vclk clksource 0 0
rclk clksource clk 1k

* the register's logic side, unused while hold is high
vlt0 l_t0 0 0
vlt1 l_t1 0 0
vlt2 l_t2 0 0
vlt3 l_t3 0 0
vlt4 l_t4 0 0
vlt5 l_t5 0 0
vlhalf l_half 0 0
vlcal l_cal 0 0

* the top level, register hold and read servo
.include offset_top.inc

.option klu

.control
set num_threads=1
* reads with the code held
* Each read prints the offset left at one code in mV, planted offset included. Counters are
* variables, since every operating point starts a plot of its own.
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
