model bench: integrators 1 and 2 at ac, noise of integrator 1
* klu gives wrong .noise results, so the sparse solver is used throughout
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
vcm45 cm45 0 0.45

* integrator 1, chopper held straight, normal input
iib1 ib1 vss 5u
vcmo1 cmo1 0 0.65
vm1 m1 0 {vdd}
vm1b m1b 0 0
vm2 m2 0 {vdd}
vm2b m2b 0 0
vsm sm 0 {vdd}
vst st 0 0
vid d 0 dc 0 ac 1
ep inp cm45 d 0 0.5
en inn cm45 d 0 -0.5
vdac dac 0 0.45
xi1 inp inn cm45 cm45 dac dac sm st x1p x1n m1 m1b m2 m2b ib1 cmo1 vdd vss integ1

* integrator 2 on the outputs of integrator 1
iib2 ib2 vss 5u
vcmo2 cmo2 0 0.8
xi2 x1p x1n x2p x2n ib2 cmo2 vdd vss integ2

* R1 and C1 as drawn, for the corner's RC
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po w=1.41 l=1733
vct ct 0 dc 0 ac 1
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7

* sum and comparator load
cs1p x1p 0 0.25p
cs1n x1n 0 0.25p
cs2p x2p 0 0.2p
cs2n x2n 0 0.2p

.control
set num_threads=1
op
let r1 = 1 / abs(i(vrt))
echo "r1_ohm = $&r1"

* gain from each summing node to its integrator output
ac dec 20 1 1g
let a1 = db((v(x1p) - v(x1n)) / (v(xi1.xp) - v(xi1.xn)))
let a2 = db((v(x2p) - v(x2n)) / (v(xi2.sn) - v(xi2.sp)))
let gain1 = a1[0]
let gain2 = a2[0]
* Gain times frequency at 1 MHz, on the one-pole slope. OTA1's nulling zero
* lifts its unity crossing well above this, but the integrator's virtual-ground
* error in the band and at the chopper edges follows the one-pole figure.
meas ac a1m find a1 at = 1e6
meas ac a2m find a2 at = 1e6
let fu1 = 1e6 * 10 ^ (a1m / 20)
let fu2 = 1e6 * 10 ^ (a2m / 20)
echo "ota1_gain_db = $&gain1"
echo "ota1_fu_hz = $&fu1"
echo "ota2_gain_db = $&gain2"
echo "ota2_fu_hz = $&fu2"
let cmag = mag(i(vct))
meas ac ct1 find cmag at = 1e6
let c1 = ct1 / (2 * pi * 1e6)
echo "c1_f = $&c1"

* differential input noise with the chopper held, power mean over the band
noise v(x1p, x1n) vid lin 96 1k 20k
setplot noise1
let density = sqrt(mean(inoise_spectrum * inoise_spectrum))
echo "held_density = $&density"

* The running chopper moves OTA1's flicker noise out of the band and brings
* its white noise in, with the noise gain that the band sees. Above the band
* the held density squared is written out, and the bench fits it as
* white + flicker / f + C1's rise in f^2, whose white part stands for the chopped
* in-band density.
noise v(x1p, x1n) vid dec 20 50k 500k
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
