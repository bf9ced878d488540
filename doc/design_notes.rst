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

The loop holds the comparator's mean input at its offset. With X1 and X2
both carrying DC into the sum, the comparator and OTA2 offsets both set a
DC level on X2, which the 63 MΩ resonator refers to the input with a
factor of 400k/63M. The sum now takes its DC from X2 alone (Rf2, no Rf1),
so OTA2's offset does not reach the comparator, and a 3 mV comparator
offset refers to 19 uV.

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
