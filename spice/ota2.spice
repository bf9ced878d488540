.subckt ota2 inp inn outp outn senp senn ib cmo vdd vss

* bias from ib, low-voltage cascode pair
xm1 pd pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ reference for all pmos sources at 5 uA, wide for a small saturation voltage at ss_cold
xm2 pbg ib pd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ replica of the output cascodes at equal density
xr1 pbg ib vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm, sets about 0.24 V across the pmos sources
xm3 nd pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ 2.5 uA into the nmos stack
xm4 na ib nd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ cascode of the mirror, same density as xm2
xr2 na nbg vss sky130_fd_pr__res_high_po w=0.35 l=102 $ 100 kohm, lifts the cascode gate to give the sinks about 0.3 V
xm5 nbg na ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica of the nmos cascodes at equal density
xm6 ns nbg vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ replica of the sinks at a quarter current

* input pair and tail
xm7 tail pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=260.64 ps=260.64 nf=8 $ 16 uA tail
xm8 fa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 $ 240 um2 for a 0.7 mV sigma, wide to leave the tail in saturation at ss_cold
xm9 fb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 $ matched to xm8

* folding sinks and nmos cascodes
xm10 fa nbg vss vss sky130_fd_pr__nfet_01v8 w=15 l=8 ad=4.35 as=4.35 pd=32.9 ps=32.9 nf=5 $ 12.5 uA in fingers of the replica width, long for matching and low gm
xm11 fb nbg vss vss sky130_fd_pr__nfet_01v8 w=15 l=8 ad=4.35 as=4.35 pd=32.9 ps=32.9 nf=5 $ matched to xm10
xm12 outn na fa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ short, 4.5 uA at low vdsat for output swing down to 0.45 V
xm13 outp na fb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matched to xm12

* pmos loads, fixed part and common-mode controlled part
xm14 ta pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ 3 uA fixed
xm15 tb pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched to xm14
xm16 ta cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 1.5 uA nominal from the cmfb mirror, range 0 to 3 uA
xm17 tb cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ matched to xm16
xm18 outn ib ta vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ short, 4.5 uA at low vsd for output swing up to vdd - 0.5 V
xm19 outp ib tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched to xm18

* common-mode sense, on its own pins so that a testbench can open the loop at the outputs
xr3 senp cms vss sky130_fd_pr__res_high_po w=0.35 l=5140 $ 5 Mohm each, sets the dm gain limit near 50 dB
xr4 senn cms vss sky130_fd_pr__res_high_po w=0.35 l=5140 $ matched to xr3
xc1 senp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ carries the sense above the resistor pole
xc2 senn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to xc1

* common-mode amplifier
xm20 cmt nbg vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78 nf=1 $ 3 uA
xm21 vdd cms cmt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ weak inversion for gain, long against offset
xm22 cmc cmo cmt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched to xm21
xm23 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ diode of the cmfb mirror, same size as xm16

* wire estimates
cw1 fa vss 5f
cw2 fb vss 5f
cw3 outp vss 5f
cw4 outn vss 5f
cw5 cmc vss 3f
.ends
