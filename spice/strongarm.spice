.subckt strongarm inp inn clk sb rb vdd vss

* tail and input pair
xm1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ minimum length for a fast tail switch
xm2 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 60 um2, sized for a comparator offset under 3 mV
xm3 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matched to xm2

* cross-coupled latch
xm4 so ro da vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ latch pair large enough that its offset stays well under the input pair
xm5 ro so db vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched to xm4
xm6 so ro vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long, its mismatch dominated the offset at ff_hot
xm7 ro so vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matched to xm6

* precharge
xm8 so clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum size, precharge finishes well inside half a period
xm9 ro clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to xm8
xm10 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ resets the pair drains, so no charge is left from the last decision
xm11 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to xm10

* output buffers
* the sr latch loads its two inputs unequally, depending on its state, so it is kept off the regenerating nodes to avoid a hysteresis of several mV
xm12 sbi so vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ small, a light symmetric load on the latch
xm13 sbi so vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ twice the nmos width for a centred threshold
xm14 rbi ro vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matched to xm12
xm15 rbi ro vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to xm13
xm16 sb sbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the sr latch and its wire
xm17 sb sbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos width for equal edges
xm18 rb rbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to xm16
xm19 rb rbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matched to xm17

* wire estimates
cw1 so vss 3f
cw2 ro vss 3f
cw6 sb vss 2f
cw7 rb vss 2f
cw3 da vss 2f
cw4 db vss 2f
cw5 tail vss 2f
.ends
