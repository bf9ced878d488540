phasedchop stability: 0.7 full scale for 300 settled cycles
.param uin=0.7 mode0=0 mode1=0 chopbyp=0 tramp=2u settle=64 cycles={settle + 300}
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)

* least distance of either integrator output from a rail
let low_1 = (v(xdut.x1p) + v(xdut.x1n) - abs(v(xdut.x1p) - v(xdut.x1n)))/2
let low_2 = (v(xdut.x2p) + v(xdut.x2n) - abs(v(xdut.x2p) - v(xdut.x2n)))/2
let high_1 = (v(xdut.x1p) + v(xdut.x1n) + abs(v(xdut.x1p) - v(xdut.x1n)))/2
let high_2 = (v(xdut.x2p) + v(xdut.x2n) + abs(v(xdut.x2p) - v(xdut.x2n)))/2
let low = (low_1 + low_2 - abs(low_1 - low_2))/2
let high = (high_1 + high_2 + abs(high_1 - high_2))/2
let upper = v(vdd) - high
let margin = (upper + low - abs(upper - low))/2

* recovery from the supply ramp, the last rise of the margin through 0.2 V
* The supply ramp saturates both integrators, so the 300 judged cycles start
* after a settling time, and the recovery time shows that they do.
let tend = time[length(time)-1]
let tfrom = tend - 300/3.072e6
meas tran trecover when margin = 0.2 rise = last > /dev/null
let recovery_us = (trecover - 2e-6) * 1e6
let window_start_us = (tfrom - 2e-6) * 1e6
meas tran headroom min margin from=$&tfrom to=$&tend > /dev/null
echo "headroom_v = $&headroom"
echo "recovery_us = $&recovery_us"
echo "window_start_us = $&window_start_us"

* peak differential swing of each integrator in the judged cycles
let swing_1 = abs(v(xdut.x1p) - v(xdut.x1n))
let swing_2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak_v max swing_1 from=$&tfrom to=$&tend > /dev/null
meas tran x2_peak_v max swing_2 from=$&tfrom to=$&tend > /dev/null
echo "x1_peak_v = $&x1_peak_v"
echo "x2_peak_v = $&x2_peak_v"

* integrator common modes against their references
let cm_1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm_2 = (v(xdut.x2p) + v(xdut.x2n))/2
meas tran cm_1_avg avg cm_1 from=$&tfrom to=$&tend > /dev/null
meas tran cm_2_avg avg cm_2 from=$&tfrom to=$&tend > /dev/null
let cm_error_x1_mv = (cm_1_avg - 0.65) * 1000
let cm_error_x2_mv = (cm_2_avg - 0.8) * 1000
echo "cm_error_x1_mv = $&cm_error_x1_mv"
echo "cm_error_x2_mv = $&cm_error_x2_mv"
.endc
.end
