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
