phasedchop main: supply ramp from zero, +0.3 full scale through 1 kohm
.param uin=0.3 mode0=0 mode1=0 chopbyp=0 tramp=5u cycles=330
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/controls.spice
.save v(dout) v(vdd_src) v(vref_src) i(vsup) i(vvref)
.tran 50n {tstop}
.control
set num_threads=1
run
wrdata dout.txt v(dout)

* power over the last 256 cycles
let tend = time[length(time)-1]
let tfrom = tend - 256/3.072e6
let supply = -(i(vsup)*v(vdd_src) + i(vvref)*v(vref_src))
meas tran supply_avg avg supply from=$&tfrom to=$&tend > /dev/null
let power = supply_avg*1e6
echo "power_uw = $&power"
.endc
.end
