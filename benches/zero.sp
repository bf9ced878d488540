phasedchop zero: zero mode, inputs shorted to vref/2 inside
.param uin=0.02 mode0=1 mode1=0 chopbyp=0 tramp=2u cycles=330
.include $ROOT/benches/whole_circuit.spice
.save v(dout)
* The default truncation-error tolerance lets the integrators gather a
* numerical charge error, which reads as millivolts of offset that move
* with the reading window. trtol = 1 holds the zero reading within one step.
.options trtol=1
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)
.endc
.end
