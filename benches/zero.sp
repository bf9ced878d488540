phasedchop zero: zero mode, inputs shorted to vref/2 inside
.param uin=0.02 mode0=1 mode1=0 chopbyp=0 tramp=2u cycles=970
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.save v(dout)
.tran 50n {tstop}
.control
set num_threads=1
run
* 15 digits keep the time column increasing over a run this long
set numdgt=15
wrdata dout.txt v(dout)
.endc
.end
