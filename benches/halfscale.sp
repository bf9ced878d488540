phasedchop halfscale: half-scale mode from the vref ladder
.param uin=-0.3 mode0=0 mode1=1 chopbyp=0 tramp=2u cycles=330
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.save v(dout)
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)
.endc
.end
