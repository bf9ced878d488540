model bench: comparator offset and dead zones at the retimer clock, no mismatch draw
* decision is the retimer clock's delay after clks, read on model_dac_edges.sp
.param vpre = -1m vin = 0 decision = 15n
.csparam vsup = {vdd}
.csparam decision = {decision}

vdd vdd 0 {vdd}
vss vss 0 0

* two clock rises: the first sets the latch from vpre, the second at 700 ns decides vin
vck ck 0 pwl(0 0 20n 0 20.3n {vdd} 182n {vdd} 182.3n 0 700n 0 700.3n {vdd})
rck ck clk 200

* breakpoints every 0.5 ns while CLK is high, because a falling decision near the
* offset can run until the comparator resets, at 182 ns and at the end of the run
vguide1 guide1 0 pulse(0 1 20n 0.5n 0.5n 0.5n 2n 82)
rguide1 guide1 0 1k
vguide2 guide2 0 pulse(0 1 700n 0.5n 0.5n 0.5n 2n 56)
rguide2 guide2 0 1k
* and every 0.1 ns for 30 ns from the second rise, past the retimer clock (9.4 to
* 26.4 ns after CLK over the supply and temperature crossings) at which the dead
* zones are read, where 0.5 ns read the ss_cold falling zone 1.4 % low
vguide3 guide3 0 pulse(0 1 700n 0.1n 0.1n 0.1n 0.4n 75)
rguide3 guide3 0 1k

* the input moves to vin after the first decision and settles for ten time constants
vd d 0 pwl(0 {vpre} 200n {vpre} 201n {vin})
vcm cm 0 0.8
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 0.5p
cin inn 0 0.5p
xsa inp inn clk sb rb vdd vss strongarm
xsr sb rb q qb vdd vss srlatch
* retimer input, open while its clock is low as it is during a decision
xret q vss bit bitb vdd vss retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f

.control
set num_threads=1
let half = vsup/2
set hv = "$&half"

* 16 halvings of +-10 mV, 0.3 uV resolution, with q read 100 ns after the clock
set lo = "-0.01"
set hi = 0.01
set step = 0
while $step < 16
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vin = $midv
  alterparam vpre = -1m
  reset
  tran 0.5n 810n
  meas tran qend find v(q) at=800n > /dev/null
  if qend > $hv
    set hi = $midv
  else
    set lo = $midv
  end
  let next = $step + 1
  set step = "$&next"
end
* each transient opens a new plot, so the offset is kept in a shell variable as well
let offset = ($lo + $hi)/2
set offsetv = "$&offset"
echo "offset_v = $offsetv"

* Smallest input past the offset for which q has left its earlier state when the
* retimer clock rises, for a rising (sense 1) and a falling decision, found by 12
* halvings of its logarithm from 0.1 uV to 10 mV.
let stop = 702n + decision
set stopv = "$&stop"
foreach sense 1 -1
  let previous = -1m * $sense
  set previousv = "$&previous"
  set lo = -7
  set hi = -2
  set step = 0
  while $step < 12
    let mid = ($lo + $hi)/2
    let vtest = $offsetv + $sense * 10^mid
    set midv = "$&mid"
    set vtestv = "$&vtest"
    alterparam vin = $vtestv
    alterparam vpre = $previousv
    reset
    tran 0.2n $stopv
    meas tran tclock when v(clk) = $hv rise = 2 > /dev/null
    let tread = tclock + decision
    meas tran qread find v(q) at = $&tread > /dev/null
    let correct = $sense * (qread - $hv)
    if correct > 0
      set hi = $midv
    else
      set lo = $midv
    end
    let next = $step + 1
    set step = "$&next"
  end
  let zone = 10^($hi)
  if $sense > 0
    echo "dead_zone_rise_v = $&zone"
  else
    echo "dead_zone_fall_v = $&zone"
  end
end
.endc
.end
