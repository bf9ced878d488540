* whole-circuit harness: set uin (fraction of full scale), mode0, mode1, chopbyp,
* tramp and cycles in the deck before including this file
.include $ROOT/spice/integ1_core.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/phasedchop.spice

* KLU solves the same equations in less time, and the timestep guide below
* lets the tolerance be loose
.options trtol=3 klu

.param period = {1/3.072e6}
.param tstart = {tramp + 1u}
.param tstop = {tstart + cycles*period}

* The retimer clock rises off an RC ramp, and no source marks that edge, so
* at a loose tolerance the simulator steps across it and the dac edges land
* up to 2.5 ns off. vguide, loaded by its resistor alone, puts a breakpoint
* every 1 ns from 12.5 to 18.5 ns after each rising clk edge, where the
* retimer clock and the dac edges fall at every sign-off corner. With it,
* trtol = 3 reads within a few steps of trtol = 0.5 (design notes).
vguide guide 0 pwl(0 0 12.5n 0 13.5n 1 14.5n 0 15.5n 1 16.5n 0 17.5n 1 18.5n 0 {period} 0) r=0 td={tstart}
rguide guide 0 1k

* supplies ramp from zero
vsup vdd_src 0 pwl(0 0 {max(tramp,1n)} {vdd})
rsup vdd_src vdd 0.5
vvref vref_src 0 pwl(0 0 {max(tramp,1n)} {vref})
rvref vref_src vref 10
ibs vdd ibias 5u

* clocks through 50 ohm, chopper edges on clk falling edges
vclk clk_src 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
vclkch clkch_src 0 pulse(0 {vdd} {tstart+period/2} 0.5n 0.5n {8*period-0.5n} {16*period})
rclkch clkch_src clkch 50

* dc input through a 1 kohm source
vinp inp_src 0 {vref/2 + uin*vref/2}
rinp inp_src inp 1k
vinn inn_src 0 {vref/2 - uin*vref/2}
rinn inn_src inn 1k

xdut vdd 0 inp inn vref ibias clk clkch mode0 mode1 chopbyp dout phasedchop
cdout dout 0 50f
