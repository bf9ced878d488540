phasedchop stability: 0.7 full scale for 300 cycles
.param uin=0.7 mode0=0 mode1=0 chopbyp=0 tramp=2u cycles=300
.include $ROOT/benches/whole_circuit.spice
.save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdd)
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)

* headroom of both integrators over the 256 cycles that the reading uses
* Start-up is left out: the supply ramp saturates both integrators before the
* loop takes hold, and the main bench shows the recovery.
let tend = time[length(time)-1]
let tfrom = tend - 256/3.072e6
meas tran top_1p max v(xdut.x1p) from=$&tfrom to=$&tend > /dev/null
meas tran top_1n max v(xdut.x1n) from=$&tfrom to=$&tend > /dev/null
meas tran top_2p max v(xdut.x2p) from=$&tfrom to=$&tend > /dev/null
meas tran top_2n max v(xdut.x2n) from=$&tfrom to=$&tend > /dev/null
meas tran bottom_1p min v(xdut.x1p) from=$&tfrom to=$&tend > /dev/null
meas tran bottom_1n min v(xdut.x1n) from=$&tfrom to=$&tend > /dev/null
meas tran bottom_2p min v(xdut.x2p) from=$&tfrom to=$&tend > /dev/null
meas tran bottom_2n min v(xdut.x2n) from=$&tfrom to=$&tend > /dev/null
meas tran supply_min min v(vdd) from=$&tfrom to=$&tend > /dev/null
let top_1 = (top_1p + top_1n + abs(top_1p - top_1n))/2
let top_2 = (top_2p + top_2n + abs(top_2p - top_2n))/2
let top = (top_1 + top_2 + abs(top_1 - top_2))/2
let bottom_1 = (bottom_1p + bottom_1n - abs(bottom_1p - bottom_1n))/2
let bottom_2 = (bottom_2p + bottom_2n - abs(bottom_2p - bottom_2n))/2
let bottom = (bottom_1 + bottom_2 - abs(bottom_1 - bottom_2))/2
let upper = supply_min - top
let headroom = (upper + bottom - abs(upper - bottom))/2
echo "headroom_v = $&headroom"
.endc
.end
