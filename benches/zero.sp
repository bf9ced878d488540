phasedchop zero: zero mode, inputs shorted to vref/2 inside
.param uin=0.02 mode0=1 mode1=0 chopbyp=0 tramp=2u cycles=330
.include $ROOT/benches/whole_circuit.spice
.save v(dout)
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)
.endc
.end
