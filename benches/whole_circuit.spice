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
* its resistor alone, puts a breakpoint every 1 ns from each rising clk edge
* to 175 ns after it. The StrongARM decides while clk is high, the retimer
* clock rises 9.4 to 26.4 ns after the edge over the supply and temperature
* crossings, and at ss_cold a decision that starts near its balance can last
* until clk falls, 162.8 ns after the edge, and then leave the retimer's
* slave to resolve as its clock falls. The window ends 12 ns past the falling
* edge; from there to the next rising edge no latch is deciding.
vguide guide 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0
+ 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0
+ 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0
+ 41n 1 42n 0 43n 1 44n 0 45n 1 46n 0 47n 1 48n 0 49n 1 50n 0
+ 51n 1 52n 0 53n 1 54n 0 55n 1 56n 0 57n 1 58n 0 59n 1 60n 0
+ 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1 68n 0 69n 1 70n 0
+ 71n 1 72n 0 73n 1 74n 0 75n 1 76n 0 77n 1 78n 0 79n 1 80n 0
+ 81n 1 82n 0 83n 1 84n 0 85n 1 86n 0 87n 1 88n 0 89n 1 90n 0
+ 91n 1 92n 0 93n 1 94n 0 95n 1 96n 0 97n 1 98n 0 99n 1 100n 0
+ 101n 1 102n 0 103n 1 104n 0 105n 1 106n 0 107n 1 108n 0 109n 1 110n 0
+ 111n 1 112n 0 113n 1 114n 0 115n 1 116n 0 117n 1 118n 0 119n 1 120n 0
+ 121n 1 122n 0 123n 1 124n 0 125n 1 126n 0 127n 1 128n 0 129n 1 130n 0
+ 131n 1 132n 0 133n 1 134n 0 135n 1 136n 0 137n 1 138n 0 139n 1 140n 0
+ 141n 1 142n 0 143n 1 144n 0 145n 1 146n 0 147n 1 148n 0 149n 1 150n 0
+ 151n 1 152n 0 153n 1 154n 0 155n 1 156n 0 157n 1 158n 0 159n 1 160n 0
+ 161n 1 162n 0 163n 1 164n 0 165n 1 166n 0 167n 1 168n 0 169n 1 170n 0
+ 171n 1 172n 0 173n 1 174n 0 175n 0 {period} 0) r=0 td={tstart}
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
