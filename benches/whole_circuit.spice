* whole-circuit harness: set uin (fraction of full scale), tramp and cycles,
* and the mode pins through benches/controls.spice or the deck's own sources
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

* A trapezoidal step much longer than a latch's time constant damps its
* regeneration, so a comparator or retimer decision seems to hang and its
* dac edge lands nanoseconds late in the simulation only. vguide, loaded by
* its resistor alone, puts a breakpoint every 0.5 ns from each rising clk
* edge to 60 ns after it, over the comparator's decisions and the retimer
* clock, which rises 9.4 to 26.4 ns after the edge over the supply and
* temperature crossings. At ss_cold a decision that starts near its
* balance can still hang past 60 ns, up to the falling clk edge, so this
* window does not yet cover every decision (design notes, DC sweep).
vguide guide 0 pwl(0 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1
+ 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1
+ 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1
+ 12n 0 12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1
+ 16n 0 16.5n 1 17n 0 17.5n 1 18n 0 18.5n 1 19n 0 19.5n 1
+ 20n 0 20.5n 1 21n 0 21.5n 1 22n 0 22.5n 1 23n 0 23.5n 1
+ 24n 0 24.5n 1 25n 0 25.5n 1 26n 0 26.5n 1 27n 0 27.5n 1
+ 28n 0 28.5n 1 29n 0 29.5n 1 30n 0 30.5n 1 31n 0 31.5n 1
+ 32n 0 32.5n 1 33n 0 33.5n 1 34n 0 34.5n 1 35n 0 35.5n 1
+ 36n 0 36.5n 1 37n 0 37.5n 1 38n 0 38.5n 1 39n 0 39.5n 1
+ 40n 0 40.5n 1 41n 0 41.5n 1 42n 0 42.5n 1 43n 0 43.5n 1
+ 44n 0 44.5n 1 45n 0 45.5n 1 46n 0 46.5n 1 47n 0 47.5n 1
+ 48n 0 48.5n 1 49n 0 49.5n 1 50n 0 50.5n 1 51n 0 51.5n 1
+ 52n 0 52.5n 1 53n 0 53.5n 1 54n 0 54.5n 1 55n 0 55.5n 1
+ 56n 0 56.5n 1 57n 0 57.5n 1 58n 0 58.5n 1 59n 0 59.5n 1
+ 60n 0 {period} 0) r=0 td={tstart}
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
