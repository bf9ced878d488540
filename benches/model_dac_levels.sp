model bench: dac levels and the input path against vref through a bare rdac
.param high = 1

vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 0.45

* the retimer's outputs sit at the rails between edges
vbit bit 0 {high * vdd}
vbitb bitb 0 {(1 - high) * vdd}
xdut bit bitb vref dacp dacn vdd 0 dac
xrp dacp sp 0 sky130_fd_pr__res_high_po w=1.41 l=1733
xrn dacn sn 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vsp sp cm 0
vsn sn cm 0

* R1 as drawn in integ1 and its mode switch, driven from vref and ground
xr1h vref ah 0 sky130_fd_pr__res_high_po w=1.41 l=1732.6
xsmh ah vdd sh 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsh sh cm 0
xr1l 0 al 0 sky130_fd_pr__res_high_po w=1.41 l=1732.6
xsml al vdd sl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsl sl cm 0

* the same resistors driven from vref and ground alone
xrh vref rh 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vrh rh cm 0
xrl 0 rl 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vrl rl cm 0

* levels are read to a fraction of a ppm
.options reltol=1e-9 vntol=1e-12 abstol=1e-18

.control
set num_threads=1
op
let reference = i(vrh) - i(vrl)
let high = (i(vsp) - i(vsn)) / reference - 1
let input = (i(vsh) - i(vsl)) / reference - 1
echo "high = $&high"
echo "input = $&input"
alterparam high = 0
reset
op
let reference = i(vrh) - i(vrl)
let low = -(i(vsp) - i(vsn)) / reference - 1
echo "low = $&low"
.endc
.end
