phasedchop zero: zero mode, inputs shorted to vref/2 inside
.param uin=0.02 mode0=1 mode1=0 chopbyp=0 tramp=2u cycles=1280
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.include $ROOT/benches/integ1_rc.spice
.save v(dout) v(xdut.ladp) v(xdut.ladn) v(xdut.dacn) v(xdut.dacp)
+ v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.x1p) v(xdut.x1n) i(vrc_r1) i(vrc_r1t) i(vrc_c1)
* a quarter clock past the last bit, so that the balance window holds its dac level
.tran 50n {tstop + period/4}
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
* 15 digits keep the time column increasing over a run this long
set numdgt=15
wrdata dout.txt v(dout)

* charge balance of the summing nodes on the simulator's own timepoints
let ladder_diff = v(xdut.ladp) - v(xdut.ladn)
let dac_diff = v(xdut.dacn) - v(xdut.dacp)
let sum_diff = v(xdut.xint1.xp) - v(xdut.xint1.xn)
let c1_diff = v(xdut.x1p) - v(xdut.xint1.xp) - v(xdut.x1n) + v(xdut.xint1.xn)
set wr_singlescale
set wr_vecnames
wrdata balance.txt ladder_diff dac_diff sum_diff c1_diff
.endc
.end
