model bench: charge that integrator 1 loses at each chopper edge, bit pattern fixed
* shift 0 puts the chopper edges in clocks of one bit, shift 1 in those of the other
.param shift = 0
.param tclk = 3.255208e-07
.param tstart = 2.000000e-06

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iib ib vss 5u
vcmo cmo0 0 0.65
rcmo cmo0 cmo 10k

* clocks with chopper edges on clk falling edges
vclk clk_src 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_src clk 50
vch ch_src 0 pulse(0 {vdd} {tstart + tclk/2} 0.5n 0.5n {8*tclk - 0.5n} {16*tclk})
rch ch_src clkch 50
vbyp byp_src 0 0
rbyp byp_src byp 1k
xclock clk clkch byp clks clkr m1 m1b m2 m2b vdd vss clockgen
cclks clks 0 20f

* breakpoints every 1 ns where a latch can still be resolving: up to 30 ns after
* CLK rises, past the retimer clock (9.4 to 26.4 ns over the supply and temperature
* crossings) and the dac edge behind it, and from 160 to 170 ns, where the retimer
* clock falls with CLK
vguide guide 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0
+ 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0
+ 160n 0 161n 1 162n 0 163n 1 164n 0 165n 1 166n 0 167n 1 168n 0 169n 1 170n 0 {tclk} 0) r=0 td={tstart}
rguide guide 0 1k

* the bit toggles every clock, retimed and fed back as in the loop
vdat dsrc 0 pulse(0 {vdd} {tstart + tclk/4 + shift*tclk} 0.5n 0.5n {tclk - 0.5n} {2*tclk})
rdat dsrc d 1k
xret d clkr bit bitb vdd 0 retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f
xdac bit bitb vref dacp dacn vdd 0 dac

* zero input through 1 kohm, normal mode
vin in0 0 0.45
rsrcp in0 inp 1k
rsrcn in0 inn 1k
xi1 inp inn in0 in0 dacp dacn vdd 0 x1p x1n m1 m1b m2 m2b ib cmo vdd vss integ1
* 100 kohm across C1 holds the operating point, then 100 Mohm leaks it at a
* known rate that the bench subtracts
bfp x1p xi1.xp i = (v(x1p) - v(xi1.xp)) * (time < 1u ? 1e-5 : 1.000000e-08)
bfn x1n xi1.xn i = (v(x1n) - v(xi1.xn)) * (time < 1u ? 1e-5 : 1.000000e-08)

* integrator 2 input and sum load
vx2 x2s 0 0.65
xr2p x1p x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
xr2n x1n x2s vss sky130_fd_pr__res_high_po w=1.41 l=1775
csump x1p 0 0.25p
csumn x1n 0 0.25p

* the drift per edge is a few parts in 1e5 of X1, under the default tolerance
.options klu reltol=1e-5
.save x1p x1n
* 80 clocks from tstart
.tran 1n 2.804167e-05 0 1n
.control
set num_threads=1
run
wrdata edge.txt v(x1p) - v(x1n)
.endc
.end
