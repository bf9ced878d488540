.subckt integ1_core xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss

* series input resistors, R Cin near tau_c / 10 with the pair's gate capacitance
xrip xp xpr vss sky130_fd_pr__res_high_po w=1.41 l=22
xrin xn xnr vss sky130_fd_pr__res_high_po w=1.41 l=22

* input modulator at the pair gates
xch1 xpr xnr ginn ginp m1 m1b vdd vss chopper wnmos=1 lnmos=0.15 wpmos=0.42 lpmos=0.15
* about 1 kohm at 0.45 V and 1.62 V drive, small charge on the summing nodes

* amplifier
xota ginp ginn fp fn sp sn lp ln hp hn x1p x1n ib cmo vdd vss ota1

* spike shaping ahead of the nmos demodulator
xcsp fp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn fn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 54 fF, the fold node junctions, the Rs parasitic and the drawn wiring bring tau_c to 4 ns at tt
xch2n fp fn rp rn m2 m2b vdd vss chopper wnmos=4 lnmos=0.15 wpmos=0.42 lpmos=0.15
* The switches carry the cascode current. Their on-resistance mismatch times
* that current moves the fold nodes with the chopper phase and demodulates
* into offset, so they are four times the CH1 width.
xrsp rp sp vss sky130_fd_pr__res_high_po w=5.73 l=262
xrsn rn sn vss sky130_fd_pr__res_high_po w=5.73 l=262
* 15 kohm, four times the cascode 1/gm at tt, wide because its mismatch is not chopped

* pmos demodulator
xch2p lp ln hp hn m2 m2b vdd vss chopper wnmos=0.42 lnmos=0.15 wpmos=8 lpmos=0.15
* pfet set, under 1 kohm for the same reason as ch2n
.ends
