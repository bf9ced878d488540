Design notes
============

Each failure met while designing, with its cause and its fix.

Resonator common-mode current
-----------------------------

The first resonator was a T network bridged between its two halves. Its
outer resistors ran from X2 (0.8 V) to the summing nodes (0.45 V), so each
carried 175 nA of common-mode current, and a 0.1 % mismatch of the 2 MΩ
paths made 0.19 nA of differential current, about 74 uV at the input.
The legs now go to a 0.45 V tap of cmref, so the 0.35 V drops on the outer
resistors and the inner ones carry almost no current. The tap then sinks
0.35 uA, so cmref runs at 5 uA to hold it within about 15 mV.

Comparator offset through the resonator
---------------------------------------

The loop holds the comparator's mean input at its offset, which sets a DC
level on X2 that the 63 MΩ resonator refers to the input with a factor of
400k/63M. OTA2's offset sets X1, which reaches the comparator through the
sum's DC weight. Both offsets are held to 3 mV (own rows over 20 samples),
which refers to at most 49 uV with both at their limits.

Limit cycle from a one-sided sum
--------------------------------

The first sum took its DC path from X2 alone (Rf2 = 4 MΩ). Below the
Rf2 corner (about 40 kHz with the comparator's input capacitance) X2's
weight rose toward one while X1's fell, so the loop lost its damping at
low frequency. After the supply ramp had saturated both integrators, the
whole circuit settled into a 90 kHz limit cycle with runs of 20 ones and
11 zeros, and OTA windup at the rails kept it there. Rf1 = 5 MΩ from X1
now gives Rf1 Cf1 = Rf2 Cf2, the weights are flat, and the loop recovers
from saturation within about 40 cycles. The ideal loop model has no
windup and did not show this, so the start-up is checked on transistors.

OTA1 fold-node resistance
-------------------------

With a short lvt input pair and short sinks the fold node had about
45 kΩ of output resistance, τc came out at 2.3 ns and 30 % of the signal
current was lost. The pair went to L = 1 um and the sinks to long
channels.

OTA1 common-mode margin
-----------------------

The common-mode loop had 54 degrees, from the pole at the large sink
gates. The sinks were split into a fixed part and a CMFB-driven part and
the CMFB gain was lowered.

OTA1 cascode offset
-------------------

The chopped offset read about 250 uV rms because the NMOS cascodes are
not chopped and their mismatch is divided only by gm1 times the fold
resistance. A longer and wider pair, larger cascodes and a wider Rs fixed
it.

Starved pair at the operating point
-----------------------------------

One mismatch sample read 365 uV because the operating point latched with
the outputs at 1.78 V and the pair starved through the feedback path. The
fixed sinks now carry less than the load current, so a starved pair
cannot hold the outputs high.

OTA2 common-mode range
----------------------

The OTA2 output CM sat 60 mV low with the CMFB at its limit, because the
folding sinks ran 7.5 % above their replica. The sinks are now built from
replica-width fingers, and the PMOS loads are split into a fixed part and
a CMFB part. At ss_cold the tail went into triode, so the sources were
widened to W/L = 10 and the pair to 60/4.

Comparator hysteresis
---------------------

The comparator always decided the same way at ±1 mV because the SR latch
loaded its two outputs unequally, depending on its state. Inverter pairs
now buffer the StrongARM outputs.

Delay cell driver
-----------------

A 1/0.5 um driver put so much resistance into the delay RC that the delay
ratio rose 23 % at ss_cold. The driver is now 2/0.15 um so the resistor
and capacitor set the delay, and the trip pair is lvt so that it switches
near mid supply at ss_cold.

Numerical wander of the reading
-------------------------------

On transistors the sinc² reading first moved by several millivolts from
one window end to the next, where the ideal loop (``make loop``, and the
model cases in tests/test_loop.py) reads within one step after 300
cycles. The zero bench at tt read 8.8 to 16 mV over windows ending at
cycles 260 to 330, and the function, half-scale and stability rows missed
at the corners by similar amounts.

The cause is the simulator, not the circuit. Temporary copies of the zero
bench with the chopper bypassed (run at tt and not kept) read -6.8 to
-4.9 mV with ngspice's default tolerances, +9.2 to +11.6 mV with the
comparator's inputs buffered by ideal sources, and +6.6 to +13.5 mV with an
ideal OTA2. With reltol = 1e-4, or with trtol = 1, the same deck read
within one step (-330 uV at cycle 260, 0 from cycle 280 on). A 5 ns step
limit alone, trtol = 3, reltol = 3e-4 and chgtol = 1e-16 each left
errors of 0.2 to 23 mV. The whole-circuit benches now set trtol = 1,
which makes each run slower (see the README for the times measured).

Core offset at ss_cold
----------------------

With clockgen driving the choppers, the offset bench reads up to 157 uV
at ss_cold (6 of 20 samples over 100 uV), where ideal bench phases with a
fixed 3.2 ns delay gave 74 uV. Three attempts are recorded. A CH1 with the
least NMOS width (0.42 um, half the channel charge) read 158 uV, so
switch charge injection is not the cause. A stronger trip NMOS in the
delay cell cut the m2 rise-to-fall difference at ss_cold from 0.48 ns to
0.20 ns and read 157 uV, so the edge asymmetry is not the cause either.
Both changes were taken back. A third run with trtol = 1 read 158.7 uV,
so unlike the whole-circuit readings this miss is not numerical. The
remaining difference from the ideal
phases is the demodulator delay itself (4.0 ns, ratio 0.85, against
3.2 ns). No series input resistor was added, so R·Cin is set by the CH1
switch alone and lies far below the tenth of τc that the 0.8 ratio
assumes.

Comparator metastability
------------------------

The edge bench found that a 10 uV decision at ss_cold has not resolved
when the retimer clocks, 15 ns after CLK. Both StrongARM outputs then sit
low, the NAND SR latch holds both of its outputs high, and the retimer
reads a one, so the DAC does not move. The bench counts the cycles that
give no DAC edge (``still_cycles``: 5 of 30 at ss_cold, 1 of 30 at tt and
ff_hot, from ``signoff sim signoff/phasedchop.toml edge``) and takes the
edge spread over the cycles that moved the DAC. A latch PMOS
of L = 0.5 um in place of 2 um did not resolve 10 uV in time either and
was taken back.

Direct path left out
--------------------

The plan compensates the excess loop delay with a capacitor from the
retimed bit into the sum. With the DAC edge at 0.05 T the ideal loop
wants a direct-path weight of about 0.05, which comes to about 2 fF
against the 0.36 pF of Cf1. Scratch runs of the ideal loop made while the
sum was chosen (not kept) showed no gain from it beyond their scatter of
about 1 dB. The sum has no such capacitor.

Tap-select device size
----------------------

The first testmux drew its tap-select PMOS as pfet_01v8_lvt at
L = 0.15 um, for which the kit has no model bin, so the whole-circuit
deck stopped at parse time. They are regular pfet_01v8 now.
