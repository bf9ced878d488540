phasedchop modes: normal, zero, half scale, normal, chopper bypass on and off, at +0.1 full scale
.param uin=0.1 tramp=2u segment=768 cycles={6*segment + 5}
.include $ROOT/benches/whole_circuit.spice

* Every pin changes on the falling clk edge of clock k segment + 4, 0.5 ns
* rise, through 1 kohm. That edge lies four clocks from either chopper edge
* and half a clock from the comparator's decision and the dac edges, so the
* change adds no charge to a chopper spike or a dac edge. clkch is high
* there, so asserting or releasing chopbyp flips no chopper phase.
.param tmode1 = {tstart + (1*segment + 4.5)*period}
.param tmode2 = {tstart + (2*segment + 4.5)*period}
.param tmode3 = {tstart + (3*segment + 4.5)*period}
.param tmode4 = {tstart + (4*segment + 4.5)*period}
.param tmode5 = {tstart + (5*segment + 4.5)*period}

* mode pins
vm0 m0_src 0 pwl(0 0 {tmode1} 0 {tmode1 + 0.5n} {vdd} {tmode2} {vdd} {tmode2 + 0.5n} 0)
rm0 m0_src mode0 1k
vm1 m1_src 0 pwl(0 0 {tmode2} 0 {tmode2 + 0.5n} {vdd} {tmode3} {vdd} {tmode3 + 0.5n} 0)
rm1 m1_src mode1 1k
vbyp byp_src 0 pwl(0 0 {tmode4} 0 {tmode4 + 0.5n} {vdd} {tmode5} {vdd} {tmode5 + 0.5n} 0)
rbyp byp_src chopbyp 1k

.save v(dout) v(mode0) v(mode1) v(chopbyp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 50n {tstop}
.control
set num_threads=1
run
* 15 digits keep the time column increasing over a run this long
set numdgt=15
wrdata dout.txt v(dout)

* pins and integrator outputs on the 50 ns step of .tran
linearize v(mode0) v(mode1) v(chopbyp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata nodes.txt v(mode0) v(mode1) v(chopbyp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
