phasedchop dcsweep: dc input after a supply ramp, read over a long window
.param uin=0 mode0=0 mode1=0 chopbyp=0 tramp=5u cycles=2304
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.include $ROOT/benches/integ1_rc.spice
.save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn)
+ v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
+ v(inp) v(inn) v(xdut.dacn) v(xdut.dacp) i(vrc_r1) i(vrc_r1t) i(vrc_c1)
* the sweep sets uin and cycles, so both are named here
.param input_uv = {uin*vref*1e6}
* a quarter clock past the last bit, so that the balance window holds its dac level
.tran 50n {tramp + 1u + cycles*period + period/4}
.control
set num_threads=1

* R1, R1t and C1 at the corner, 20 mV across each resistor
op
let r1_ohm = 0.02 / i(vrc_r1)
let r1t_ohm = 0.02 / i(vrc_r1t)
echo "r1_ohm = $&r1_ohm" > integ1_rc.txt
echo "r1t_ohm = $&r1t_ohm" >> integ1_rc.txt
ac lin 1 100k 100k
let c1_f = abs(imag(i(vrc_c1))) / (2 * pi * 100e3)
echo "c1_f = $&c1_f" >> integ1_rc.txt

run
set numdgt=15
wrdata dout.txt v(dout)

* charge balance of the summing nodes on the simulator's own timepoints
let input_diff = v(inp) - v(inn)
let dac_diff = v(xdut.dacn) - v(xdut.dacp)
let sum_diff = v(xdut.xint1.xp) - v(xdut.xint1.xn)
let c1_diff = v(xdut.x1p) - v(xdut.xint1.xp) - v(xdut.x1n) + v(xdut.xint1.xn)
set wr_singlescale
set wr_vecnames
wrdata balance.txt input_diff dac_diff sum_diff c1_diff
unset wr_singlescale
unset wr_vecnames

* slow nodes on the 50 ns step of .tran, for the settling of each loop after the ramp
linearize v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
wrdata nodes.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
.endc
.end
