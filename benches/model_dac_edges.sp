model bench: dac edge delays after CLK through the retimer clock
.param tclk = 3.255208e-07

vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 0.45

* CLK with real edges, the chopper clock and its bypass held low
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clksrc clk 200
xclock clk 0 0 clks clkr m1 m1b m2 m2b vdd 0 clockgen
cm1 m1 0 20f
cm1b m1b 0 20f
cm2 m2 0 80f
cm2b m2b 0 80f

* breakpoints every 1 ns where a latch can still be resolving: up to 30 ns after
* CLK rises, past the retimer clock (9.4 to 26.4 ns over the supply and temperature
* crossings) and the dac edge behind it, and from 160 to 170 ns, where the retimer
* clock falls with CLK
vguide guide 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0
+ 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0
+ 160n 0 161n 1 162n 0 163n 1 164n 0 165n 1 166n 0 167n 1 168n 0 169n 1 170n 0 {tclk} 0) r=0 td=20n
rguide guide 0 1k

* comparator and latch on clks, as in the loop
vqp qp 0 0.8005
vqn qn 0 0.7995
xsa qp qn clks sb rb vdd 0 strongarm
xsr sb rb q qb vdd 0 srlatch

* data changes a quarter period after each clock rise, away from either clock edge
vdat dsrc 0 pulse(0 {vdd} {20n + tclk/4} 0.5n 0.5n {tclk - 0.5n} {2*tclk})
rdat dsrc d 1k
xret d clkr bit bitb vdd 0 retimer
* equal loads, as the retimer's dummy on qb matches the dout buffer on q
cbit bit 0 100f
cbitb bitb 0 100f
xdut bit bitb vref dacp dacn vdd 0 dac

* dac resistors of integrator 1 into its summing nodes
xrp dacp sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrn dacn sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

.save clk clks clkr dacp dacn

.control
set num_threads=1
* ten clocks after the first at 20 ns
tran 0.05n 3.275208e-06
wrdata dac_edges.txt v(clk) v(clks) v(clkr) v(dacp)-v(dacn)
.endc
.end
