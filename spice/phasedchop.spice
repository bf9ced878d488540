.subckt phasedchop vdd vss inp inn vref ibias clk clkch mode0 mode1 chopbyp dout
xbias ibias ib1 ib2 vdd vss bias
xcmref vref cm65 cm80 vss cmref
xclock clk clkch chopbyp clks clkr m1 m1b m2 m2b vdd vss clockgen
xmux mode0 mode1 vref ladp ladn sm st vdd vss testmux

* loop filter
xint1 inp inn ladp ladn dacp dacn sm st x1p x1n m1 m1b m2 m2b ib1 cm65 vdd vss integ1
xint2 x1p x1n x2p x2n ib2 cm80 vdd vss integ2

* passive feedforward sum, 0.36 : 0.45 pf for X1 : X2
* X1 enters crossed: it carries one inversion and X2 two.
xcf1p x1n sp sky130_fd_pr__cap_mim_m3_1 w=13.27 l=13.27
xcf1n x1p sn sky130_fd_pr__cap_mim_m3_1 w=13.27 l=13.27
xcf2p x2p sp sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xcf2n x2n sn sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* dc paths with Rf Cf = 1.8 us on both inputs, so the weights stay flat down to dc.
* A dc path from X2 alone raised X2's weight below 40 kHz and let the loop
* settle into a 90 kHz limit cycle once the integrators had saturated.
xrf1p x1n sp vss sky130_fd_pr__res_high_po w=0.35 l=5022
xrf1n x1p sn vss sky130_fd_pr__res_high_po w=0.35 l=5022
xrf2p x2p sp vss sky130_fd_pr__res_high_po w=0.35 l=4018
xrf2n x2n sn vss sky130_fd_pr__res_high_po w=0.35 l=4018

* quantizer and feedback
xcmp sp sn clks sb rb vdd vss strongarm
xlatch sb rb q qb vdd vss srlatch
xretime q clkr bit bitb vdd vss retimer
xdac bit bitb vref dacp dacn vdd vss dac

* output buffer
xob1p doutb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xob1n doutb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
xob2p dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xob2n dout doutb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* wire estimate, sum nodes and the long loop wires
cwsp sp vss 10f
cwsn sn vss 10f
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
.ends phasedchop
