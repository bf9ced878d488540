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
