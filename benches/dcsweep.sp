phasedchop dcsweep: dc input after a supply ramp, read over a long window
.param uin=0 mode0=0 mode1=0 chopbyp=0 tramp=5u cycles=2304
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn)
+ v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
* the sweep sets uin and cycles, so both are named here
.param input_uv = {uin*vref*1e6}
.tran 50n {tramp + 1u + cycles*period}
.control
set num_threads=1
run
wrdata dout.txt v(dout)

* slow nodes on the 50 ns step of .tran, for the settling of each loop after the ramp
linearize v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
wrdata nodes.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sp) v(xdut.sn) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.cm65) v(xdut.cm80) v(xdut.ib1) v(xdut.ib2)
.endc
.end
