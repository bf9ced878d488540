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

Tolerance and CPU time
----------------------

The zero bench at tt was run once with each of four settings in the
whole-circuit harness, four runs side by side on the 8-core machine with
other simulations beside them, so the CPU times are high against an idle
machine but comparable with each other.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time
     - Readings at window ends 266, 282, 298, 314 and 330 (uV)
   * - trtol = 1
     - 925 s
     - -659, -440, -110, -220, -110
   * - reltol = 1e-4
     - 1041 s
     - -659, -440, -220, -330, -110
   * - method = gear
     - 564 s
     - -5054, -1428, 769, 3845, -6921
   * - method = gear, trtol = 1
     - 1168 s
     - -659, -440, -220, -330, -110

Gear alone wanders by millivolts as the default tolerance did. The three
settings that hold the reading agree within one step at every window end,
and trtol = 1 is the cheapest of them, so it stays. The readings still
move toward zero from window to window, so the loop has not fully settled
at cycle 266 (see the zero-mode reading below).

CPU time with the drawn core
----------------------------

With the extracted core in the benches, a whole-circuit run took 30 to 34
CPU-min and CI 426.6 CPU-min. Scratch copies of the main bench cut to 40
cycles at tt (runs side by side, not kept) showed where the time goes:
about 10,100 timepoints, a quarter of them rejected; 70 % of the analysis
time in device evaluation; three quarters of the timepoints within 16 ns
after a clock edge. Magic writes each finger as its own instance, so the
extracted core had 123 transistors against the schematic's 58 devices,
and the run took 138 s against 75 s with the schematic core.

- Merging the parallel fingers (phasedchop/merge.py, ``make extract``)
  gives one instance with m = N and mult = N for each device. The currents
  and charges are those of the N fingers, and the kit's mismatch, which
  scales with 1/sqrt(l w mult), has the spread of N fingers drawn apart.
  signoff's pex and lvs items check the merged netlist against the
  schematic (``extracted`` in signoff/integ1_core.toml). The 40-cycle run
  read 225.83 against 225.85 uW, and run side by side with the unmerged
  netlist it took 85.5 s against 108.0 s.
- KLU: 116 s against 138 s on the same run, with the same power to four
  digits, and the offset bench at tt read the same two samples to the last
  printed digit in 33.9 s against 45.6 s. Both kinds of deck now use it.
- ``bypass = 1``: a further 18 % less, but in an 80-cycle run the
  retimer's slave flipped (sa from 0 to 1.8 V) with its clock low and no
  input moving, which the same run without bypass did not do. Not kept.
- The stability bench now settles 64 cycles in place of 96. The latest
  recovery was 15.4 us after the ramp (ss_cold, 125 C) and the window now
  opens at 21.8 us; ``signoff sim ... stability`` at ff_hot and ss_cold
  on the code of commit 95bbb8f
  read recoveries of 10.5 to 15.4 us and headrooms of 0.31 to 0.50 V.

Looser tolerances were tried once more on the zero bench at tt, with the
merged core and KLU (readings at window ends 266, 282, 298, 314 and 330,
in uV; trtol = 1 read -659, -440, -110, -110 and 110 in 732 s):

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time
     - Readings (uV)
   * - trtol = 3 (with bypass = 1)
     - 368 s
     - 22192, 22742, 23511, 21973, 20764
   * - trtol = 2 (with bypass = 1)
     - 452 s
     - 989, 4724, 6482, 7251, 8130
   * - trtol = 3, chgtol = 1e-16
     - 830 s
     - -659, -549, -110, -220, 220
   * - trtol = 7, chgtol = 1e-16
     - 443 s
     - 879, 330, 220, -440, 330
   * - trtol = 7, chgtol = 3e-16
     - 490 s
     - -1428, -879, 440, 1318, 1978
   * - trtol = 5, chgtol = 1e-15
     - 537 s
     - -1868, -549, -549, -879, 549
   * - trtol = 3, retimer clock from an ideal source 14.7 ns after CLK
     - 417 s
     - -659, -440, -220, -110, 110

The waveforms of an 80-cycle run at trtol = 3 show the cause. The
retimer clock comes from an RC ramp and a trip inverter, an edge that no
source marks as a breakpoint. The simulator crossed that trip in steps of
1.5 to 2.7 ns, because the nodes that switch hold less charge than the
tolerance allows, so the retimed bit changed anywhere from 11.7 to
15.3 ns after CLK and, in some cycles, on the falling retimer clock. The
DAC edges moved with it. With the retimer clock from an ideal source
every other setting of the run held the reading at trtol = 3. A retimer
keeper twice as wide still read -4.1 to +1.0 mV at trtol = 3 with
bypass = 1. Two more buffer stages and a 130 fF MIM load on the retimer
clock, so that its edge holds more charge than the tolerance, still read
0.1 to 2.1 mV on the zero bench (450 s) and 0.58 %FS on the main bench
(468 s) at trtol = 3; the clock was left as it is. trtol = 1 stays, now
with KLU. A retimer clock whose edge the simulator places without tight
steps is the next step for the CI time.

Retimer clock and timestep guide
--------------------------------

Every trial figure in this section comes from ``signoff sim`` of one bench
at one corner, on a copy of the code of commit 8ad781a (old retimer clock)
or of commit 7dabd78 (new retimer clock) with the harness's tolerance and
guide set as stated, unless it says otherwise.

The retimer clock used to be the inverse of the RC ramp's trip, so it
fell as late as the ramp let it: 7.7 ns after the falling CLK edge at
ff_hot, 12.8 ns at tt and 20.6 ns at ss_cold (the delay bench's decks run
by hand with one more measurement). That slow falling edge cost the
simulator steps in every cycle, and at trtol = 3 an 80-cycle run showed
the retimer's slave flip on it with its input steady. The clock is now
nor(rtrip, ckb), which rises off the ramp as before and falls within a
gate delay of CLK, where the clock source's own breakpoint keeps the
steps short. The delay bench read 14.67 ns at tt for the rising edge and
the edge bench a spread of 0.039 ns. At trtol = 1 the zero bench then
took 488 s in place of 732 s.

The rising edge still comes off the ramp. Three ways of making it
regenerate were tried at trtol = 3 on the zero bench, and none held the
reading. A 15 fF MIM capacitor from the retimer clock back to the ramp
read 0 uV at the last window but -3.6 to -0.7 mV before it, and the
clock still rose anywhere from 13.9 to 15.5 ns after CLK. A 40 fF
capacitor read 6.0 mV and a weak keeper on the trip node 14.0 mV.

The harness now carries a timestep guide instead. vguide drives only its
resistor and puts a breakpoint every 1 ns from 12.5 to 18.5 ns after each
rising CLK edge, so the simulator steps finely where the retimer clock
and the DAC edges fall at the sign-off corners. With the new clock, a guide
every 1 ns on the rising edge alone held the zero bench at trtol = 5 in
268 s. The main
bench at ff_hot and the stability bench at tt were then run with each
setting on the new clock (CPU time per run, readings in %FS, headroom in
V at -40 C and 125 C):

.. list-table::
   :header-rows: 1

   * - Setting
     - main at ff_hot
     - stability at tt: error
     - stability at tt: headroom
     - CPU time per run
   * - trtol = 0.5
     - 0.1172
     - 0.2368, 0.2368
     - 0.457, 0.413
     - 530 to 555 s
   * - trtol = 1
     - 0.0317
     - 0.2368, 0.2002
     - 0.457, 0.413
     - 430 to 450 s
   * - trtol = 1, reltol = 1e-4
     - 0.1294
     -
     -
     - 792 s
   * - trtol = 2 with the guide
     - 0.1172
     - 0.2368, 0.2246
     - 0.458, 0.398
     - 365 to 405 s
   * - trtol = 3 with the guide
     - 0.1294
     - 0.2490, 0.2246
     - 0.444, 0.416
     - 337 to 345 s
   * - trtol = 5 with the guide
     - 0.1294
     - 0.2368, 0.2734
     - 0.294, 0.251
     - 282 to 295 s
   * - trtol = 5 with the guide, method = gear
     -
     - 0.2612, 0.2124
     - 0.461, 0.398
     - 409 s

trtol = 1 without the guide reads the main bench at ff_hot seven steps
away from trtol = 0.5 and from trtol = 1 with reltol = 1e-4, which agree
with each other within one step. At trtol = 5 the trapezoidal rule rings
on the integrator outputs and the headroom reads 0.16 V low. trtol = 3
with the guide reads within one step of trtol = 0.5 on the main bench
and within 13 mV on the headroom, and it is the cheapest setting that
does, so the harness uses it. The stability run at ss_cold, 125 C read
the same figures at trtol = 1 and at trtol = 5 with the guide (headroom
0.461 V, error 0.2368 %FS).

In the CI run of commit d1b07b1 the stability bench at ff_hot, -40 C read
a headroom of 0.210 V and an error of 0.3589 %FS. ``signoff sim`` of the
same bench on the code of commit 7dabd78, which has the new retimer clock
at trtol = 1, read 0.312 V and 0.3101 %FS. At tt the two settings agreed
within 13 mV, so at ff_hot, -40 C trtol = 3 reads the headroom about
0.1 V low. At ss_cold, 125 C it read 0.387 V in the same CI run against
0.461 V at trtol = 1. The row is met either way, and the error is on the
pessimistic side.

The guide covers the sign-off corners, where the retimer clock rises 14.7
to 15.5 ns after CLK and the DAC edges follow at 15.3 to 16.4 ns (delay
and edge benches, CI run of commit d1b07b1). At the crossings it rose 9.4 to 26.4 ns after CLK
(doc/crossings.rst, run before this change with trtol = 1), so a crossing
run of a whole-circuit bench needs a wider guide.

Error model at the corners
--------------------------

Up to commit d0463e0 the model bench (phasedchop/model_bench.py)
simulated, at the run's corner, both integrators at .ac with the drawn
core, the input noise of integrator 1 with its resistors at .noise, R1
and C1 as drawn, and the retimer and DAC edges, and then ran the error
model with the resonator. The comparator offset and dead zone, the DAC
level errors, the chopper residual and the absolute DAC delay stayed at
their ideal values. The loop without the resonator is described under
"Error model without the resonator".

.noise cannot follow a running chopper, so it is taken with the chopper
held. The held density averaged over 1 to 20 kHz is OTA1's flicker noise
more than anything, which the running chopper moves to 192 kHz and its
odd harmonics. The model takes the held density around 192 kHz as the
chopped in-band density instead. ``signoff sim signoff/phasedchop.toml
model`` on the code of commit dfa2bc6 read (the CI run of e92ea31 printed
the same figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - DR (dB)
     - Noise fed, held in band (nV/√Hz)
     - OTA1 GBW (MHz)
     - Edge loss (%)
     - RC scale
   * - tt
     - 75.48
     - 79.71
     - 252, 460
     - 39.3
     - 0.047
     - 1.00
   * - ss_cold
     - 75.69
     - 80.09
     - 234, 421
     - 47.2
     - 0.030
     - 1.23
   * - ff_hot
     - 73.18
     - 79.48
     - 275, 493
     - 29.5
     - 0.074
     - 0.81

A scratch version of the bench that fed the held in-band density (run
with ``signoff sim`` and not kept) read 70.8 dB at ff_hot, so the fast RC
of ff_hot and the noise estimate set the row's margin. The bench's OTA1 GBW is
measured from the summing node with the loop closed, which is the
model's definition, so it reads higher than ota1_loop's, and the edge
loss lower than the charge_loss row.

Error model without the resonator
---------------------------------

The loop is two plain integrators (C1 = 3.91 pF, C2 = 2.80 pF). The
model bench now simulates, without a mismatch draw, every block figure
that the model takes, so the comparator offset and the chopper residual
are their systematic parts:

.. list-table::
   :header-rows: 1

   * - Figure
     - Circuit simulated
   * - OTA gains and GBW, input noise, edge loss, RC scale
     - integrators 1 and 2 at .ac and .noise, R1 and C1 as drawn
   * - DAC delay after CLK and rise-minus-fall skew
     - CLK with real edges into clockgen, whose clkr clocks the retimer into the DAC and RDAC at 0.45 V
   * - DAC levels (dac_high, dac_low) and input path gain
     - .op of the DAC into RDAC, and of R1 with its mode switch, each against VREF through a bare RDAC
   * - comparator offset and dead zone
     - StrongARM and SR latch from the sum's source network, q read 100 ns after the clock, and q read when the retimer clock rises
   * - chopper residual
     - the drawn core in the offset bench's circuit, two chopper periods after the operating point, then four averaged

``signoff sim signoff/phasedchop.toml model`` on commit f26261c read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB), row at least 72
     - 75.55
     - 74.77
     - 75.19
   * - DR (dB), stretch at least 78
     - 78.50
     - 77.72
     - 77.02
   * - zero-input reading (uV), row at most 100
     - 41.9
     - 60.9
     - 71.7
   * - DC-transfer error over its budget, row at most 1
     - 1.732
     - 1.862
     - 2.073
   * - noise fed (nV/√Hz)
     - 237
     - 224
     - 256
   * - edge loss (%)
     - 0.038
     - 0.025
     - 0.061
   * - RC scale
     - 0.996
     - 1.223
     - 0.804
   * - comparator offset (uV)
     - 0.76
     - -1.07
     - 0.46
   * - dead zone, falling and rising decision (uV)
     - 5.7, 0.1
     - 268, 0.1
     - 0.99, 0.1
   * - DAC levels, high and low (ppm)
     - -414, -414
     - -456, -456
     - -471, -471
   * - input path gain (ppm)
     - -635
     - -690
     - -690
   * - DAC delay after CLK, skew (ns)
     - 15.34, 0.013
     - 16.44, -0.022
     - 16.05, 0.025
   * - chopper residual as the loop reads it (uV)
     - -2.3
     - -2.1
     - -5.9

The rising decisions resolve at the floor of the search (0.1 uV). The
DC-transfer errors are the model's reading less its zero-input reading
less the input, over 16399 clocks without noise:

.. list-table::
   :header-rows: 1

   * - Input
     - tt (uV)
     - ss_cold (uV)
     - ff_hot (uV)
     - budget (uV)
   * - +10 uV, -10 uV
     - 8.9, -24.0
     - -6.2, 6.2
     - -7.9, 5.4
     - 24.9
   * - +30 uV, -30 uV
     - 1.1, -41.6
     - 3.6, 15.5
     - -23.7, -51.5
     - 24.9
   * - +100 uV, -100 uV
     - -30.4, -18.1
     - 26.5, 18.1
     - -42.7, -39.9
     - 24.9
   * - +300 uV, -300 uV
     - -20.8, -15.6
     - 13.0, 15.8
     - -35.5, -26.7
     - 24.9
   * - +0.5 FS, -0.5 FS
     - -135.6, 73.3
     - -72.0, 145.8
     - -162.1, 46.2
     - 78.3

Two circuit terms exceed what the budget allows. The charge loss is 1.7
to 4 times its 0.015 % and the DAC skew 4 to 8 times its 3 ps, and both
follow the bit pattern, which moves with the input near zero. At half
scale the gain error takes over (see "Input path against the DAC"). The
row stays missed until the circuit changes. The bench takes 78, 85 and
96 s of user CPU at tt, ss_cold and ff_hot (``/usr/bin/time`` around
``signoff sim``, with one BLAS thread as the Makefile sets it), against
19.6 s for the bench of commit d0463e0 at tt. By the file times of the
ff_hot run folder, the DAC edge run takes 36 s, the comparator's 40
transients 32 s, the chopper run 4 s and the model itself (64 SNDR
records and 11 long readings) 17 s.

The model's tests hold the ideal loop's swing under 0.3 V single-ended
(half the differential state) with the -3 dBFS sine and at 0.7 FS, and
its recovery at 0.7 FS from both outputs started 1.2 V the wrong way, at
RC scales of 0.81 and 1.23. The model does not clip, so it says nothing
of how OTA2 leaves its rail.

Steady SNDR
-----------

One 2^15-sample record of the noisy model scatters by about 0.5 dB rms
from seed to seed, more than the margin that a row can spare. SNDR and
DR are read from the in-band noise power averaged over 32 records,
record k with noise seed k + 1 and the tone's phase at kπ/32, so that
the figure moves by less than 0.3 dB from one set of seeds to another
(test_averaged_sndr_is_steady).

Comparator decision at the retimer clock
----------------------------------------

A first version of the bench, run with ``signoff sim`` and not kept,
took the dead zone from two resolve times, q crossing half the supply after 1 mV and 10 uV, extrapolated
exponentially to the retimer clock. q leans toward one side while both
StrongARM outputs fall together, so at tt a rising q crossed after 2.8
and 2.9 ns for the two inputs. At ss_cold a falling q crossed 23.7 ns after the outputs had
parted for 10 uV, the extrapolated dead zone grew without bound, and the
model's bitstream stuck at +1. The bench now searches, on each side of
the offset, for the smallest input whose q has left its earlier state
when the retimer clock rises (12 halvings of its logarithm from 0.1 uV
to 10 mV). The offset search reads q 100 ns after the clock, because
at 30 ns an undecided ss_cold comparator read as a one and put the
offset at -60 uV.

A falling decision under 268 uV is not done at ss_cold when the
retimer clocks (5.7 uV at tt, 0.99 uV at ff_hot), while every rising
decision is done at the floor of the search. The undecided circuit reads
a one (see "Comparator metastability"), so the model takes the
difference of the two zones as an offset toward a one and holds the last
bit only inside the smaller zone. At ss_cold that moves the threshold to
-269 uV. Commit c83217e held the last bit inside the larger zone, and its
figures differ from those above by at most 0.16 dB and 1.3 uV.

Input path against the DAC
--------------------------

R1 reaches the summing node through the mode switch Sm, and RDAC through
the DAC's on-resistance. A first version of the bench fed the DAC levels
alone, which read half scale about 0.04 % high. The bench now feeds the
input path's gain as well. Sm has more resistance than the DAC's switches (-635 to -690 ppm of R1
against -414 to -471 ppm of RDAC), so the loop reads a gain error of -220 to
-234 ppm, 99 to 105 uV at half scale, against a budget of 78 uV there.
R1 is now 90 Ω shorter (l = 1732.6 um, commit 67c931d). The model bench
at tt on commit 1daaca1 read -404 ppm for the input path against -414 ppm
for the DAC, and the half-scale transfer errors fell from -135.6 and
+73.3 uV to -0.3 and -52.5 uV.

Whole-circuit Monte Carlo in zero mode
--------------------------------------

``make montecarlo SAMPLES=16 JOBS=8`` ran the zero bench at tt over 16
mismatch samples with the drawn core (the code of commit 907d210). Fifteen samples read 0 to 330 uV over the last window (0 to 3
steps: 0 three times, 110 uV six times, 220 uV five times, 330 uV once),
which puts the whole circuit's zero-mode offset near the core's own.
Sample 9 read 6.59 mV, and its earlier windows moved from -3.74 mV at
cycle 266 to -5.71 mV at cycle 314, so that sample had not settled by the
end of the run. Its cause was not found.

The same target was run again on the code of commit 0350ce0, with the
retimer clock that falls with CLK and the harness at trtol = 3 with the
timestep guide. All 16 samples read 0 to 220 uV over the last window (0
five times, 110 uV four times, 220 uV seven times), and sample 9 read
110 uV, with earlier windows of -659, -549, 110 and 0 uV. The old
falling retimer clock, which flipped the retimer's slave at a loose
tolerance, is a likely cause of the earlier miss, but that was not
shown. The clock generator gained devices, so sample 9 may not draw
the same mismatch as it did before.

Zero-mode reading
-----------------

The zero bench runs at tt with no mismatch, so the nominal circuit has no
offset to find. On the schematic its reading over the last window was one
step (-110 uV) and the earlier windows read -659 to -220 uV, moving
toward zero as the run went on. With the drawn core (CI run of commit
0e3ad8f) the windows ending at cycles 266, 282, 298 and 314 read -659,
-440, -110 and -110 uV and the last one 220 uV in magnitude. The step of the reading and the settling after the supply
ramp set the figure, not the circuit, and the row stays open as DR8
foresaw.

Core offset at ss_cold
----------------------

With clockgen driving the choppers, the offset bench read up to 157 uV
at ss_cold (6 of 20 samples over 100 uV), where ideal bench phases with a
fixed 3.2 ns delay gave 74 uV. Six attempts are recorded, each run with
``signoff sim signoff/phasedchop.toml offset --corner ss_cold`` over 20
samples.

1. A CH1 with the least NMOS width (0.42 um, half the channel charge)
   read 158 uV, so switch charge injection is not the cause.
2. A stronger trip NMOS in the delay cell cut the m2 rise-to-fall
   difference at ss_cold from 0.48 ns to 0.20 ns and read 157 uV, so the
   edge asymmetry is not the cause either.
3. trtol = 1 read 158.7 uV, so unlike the whole-circuit readings this
   miss is not numerical. Attempts 1 to 3 were taken back.
4. A 5 kΩ series resistor (res_high_po, 1.41 by 22 um) ahead of CH1 in
   each leg, for R·Cin near τc/10, read 119 uV worst (2 of 20 over
   100 uV). It is kept. Adding devices redraws every sample, so the
   samples of this run and the earlier ones are not the same draws.
5. The delay cell's capacitor at 8.5, 9.37 and 10 um a side read 119.09,
   119.07 and 119.07 uV on the same draws, and no sample moved by more
   than 11 uV. The residual does not depend on the demodulator delay.
   The offset bench now prints the m2 to m2b skew of each sample. It is
   0.01 ns on most edges and up to 1 ns on a few, and does not follow the
   offset (the worst sample has 0.01 ns), so both phases still come from
   their own delay cells.
6. With the choppers held still, the mean of the straight and crossed
   operating points matched the chopped reading of each sample within
   15 uV, so the residual is mostly static. Scratch copies of the bench
   (not kept) then held every device of the core free of mismatch
   (mult = 1e12 leaves a kit device's size as it is and scales away its
   mismatch) except one group at a time. The CH2n and CH2p switches
   dominated. They carry the cascode and load currents, and their
   on-resistance mismatch moves the fold nodes in step with the chopper,
   which the demodulator turns into a DC error. CH2n went from 1 to 4 um
   and CH2p from 2 to 8 um. The full bench then read 59.8, 54.5 and
   66.1 uV worst of 20 at tt, ss_cold and ff_hot.

The largest remaining parts are the NMOS cascodes (up to 50 uV at tt
alone) and the bench itself. Its feedback resistors pull the summing
nodes to 0.55 V, so each input and feedback resistor carries 0.1 V of
common mode and its mismatch reads as up to 30 uV of offset with the core
free of mismatch. The modulator carries no such current through C1.

Headroom inside the start-up
----------------------------

The stability bench first judged the headroom over the last 256 of 300
cycles, which at ss_cold and 125 C began inside the recovery from the
supply ramp (0.137 V). The bench now waits 96 cycles after the ramp and
judges the next 300, and prints the recovery time, the last rise of the
least rail distance through 0.2 V.
``signoff sim signoff/phasedchop.toml stability`` (schematic) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Headroom (V)
     - Recovery (us)
     - X1 / X2 CM error (mV)
     - Reading error (%FS)
   * - tt, -40 C
     - 0.44
     - 12.7
     - -20 / -5
     - 0.25
   * - tt, 125 C
     - 0.35
     - 13.9
     - -70 / 9
     - 0.26
   * - ss_cold, -40 C
     - 0.49
     - 14.0
     - -26 / -36
     - 0.02
   * - ss_cold, 125 C
     - 0.32
     - 15.4
     - -70 / -8
     - 0.33
   * - ff_hot, -40 C
     - 0.31
     - 10.5
     - -23 / 12
     - 0.31
   * - ff_hot, 125 C
     - 0.31
     - 11.3
     - -74 / 29
     - 0.26

Every recovery ends well before the judged window opens (32.25 us after
the ramp in these runs, 21.8 us since the bench settles 64 cycles). The X1 common mode sits up to 74 mV low when hot, because only
a third of the output CM reaches the CMFB pair, but the headroom keeps
0.31 V, so the CMFB loops were left as they are.

Delay ratio on the drawn core
-----------------------------

The drawn core carries about 1.3 pF of wiring, and its fold nodes took
enough of it that Cs went from 6.8 to 5 um a side to hold τc near 4 ns.
With wider CH2 switches and that wiring, the delay bench read Δt/τc of
0.733, 0.815 and 0.656 at tt, ss_cold and ff_hot. τc spread only 1.23
from ss_cold to ff_hot, because the wiring, junction and gate capacitance
of the fold nodes does not follow the MIM corner, while the delay cell's
all-MIM load spread 1.53 with the resistor and cap corners together. The
0.72 to 0.88 window allows a spread of 1.22 at most. Three steps are
recorded (``signoff sim signoff/phasedchop.toml delay``).

1. The chopper load of the delay bench was eight dummy switches a phase,
   sized for the old core. The bench now drives the core's own choppers.
   The ratio moved by less than 0.01.
2. With a small MIM (2 um a side) the delay fell to 0.55 ns at tt, so the
   transistor stages are a small part of Δt and the spread comes from the
   load.
3. The load is now about a third MIM (5.95 um a side) and the rest two
   gate capacitors of 2.85/4 um, an NMOS to VSS and a PMOS to VDD. The
   ratio reads 0.794, 0.786 and 0.809, and it no longer moves with the
   corner.

``make crossings`` on the drawn core with its fingers merged (now in
doc/crossings.rst) read a delay ratio of 0.725 to 0.840 at the six
crossings (0.725 with slow devices, fast passives and 125 C), and a
half-scale density error of 0.07 to 0.40 %. Two figures miss there and
stand in signoff/pending: OTA1's differential phase margin of 53.7
degrees at ff, 1.98 V, -40 C with slow passives (56.9 in the first
crossing run, before the series input resistors and the wider CH2), and
the retimer clock 26.4 ns after CLK at ff, 1.98 V, 125 C with slow
passives. The charge-loss row misses at every crossing as it does at the
sign-off corners.

The delay bench also normalised the Rs current to its value at 10 kHz.
At some crossings the response still climbs up to about 100 kHz, which
put the pole too high (τc 2.37 ns and a ratio of 1.82 at ff, 1.98 V,
125 C with slow passives). It now normalises to the level at 1 MHz.

Offset on the drawn core
------------------------

The first offset run on the extracted core read 98, 91 and 125 uV worst
of 20 at tt, ss_cold and ff_hot, with the old delay cell (ratio 0.656 at
ff_hot). The extracted netlist is flat, so its mismatch draws differ from
the schematic's. With the delay cell above, ff_hot read 104 uV, and each
sample now tracked the mean of the two static chopper states, so the
delay had set the dynamic part and a static part remained.

Estimates from the kit's matching coefficients gave about 16 uV sigma
from the NMOS cascodes, a few uV from Rs, and about 20 uV from the
bench's own 400 kΩ resistors, which carried 0.1 V of common mode each
because the feedback pulled the summing nodes to 0.55 V. NMOS cascodes
twice as wide (80/2) gave no clear gain on the extracted core and cost
core_pm (54.7 degrees at ff_hot), and were taken back. The feedback
resistors now return through 0.2 V level shifts in the bench, so the
summing nodes sit at 0.45 V as in the modulator and no bench resistor
carries common-mode current.
With the level shifts the offset read 86.9, 74.5 and 119.2 uV worst of
20 at tt, ss_cold and ff_hot (3 of 20 over 100 uV at ff_hot), against
104 uV at ff_hot without them on the same draws. The summing nodes at
0.45 V leave the input pair less drain-source voltage, which lowers the
fold-node resistance that divides the cascode errors. An input pair of
36/1.5 um (the same W/L) read 103 uV static at ff_hot against 109 uV for
the 24/1 pair, with core_pm down to 55.7 degrees, and was not kept. The
row stays open at ff_hot on the drawn core.

Chopper-edge charge loss
------------------------

The own row ``charge_loss``, 2 Cin / (C1 2π GBW T), reads 0.090, 0.052
and 0.135 % at tt, ss_cold and ff_hot against 0.05 %
(``signoff sim signoff/phasedchop.toml ota1_loop``, with the series input
resistors and the wider CH2 switches). Three attempts are recorded, each
run on ota1_loop at the three corners and taken back.

1. Miller capacitors from 25.3 to 21 um a side (0.9 pF) raised the GBW
   to 24.4, 30.3 and 20.4 MHz and cut the loss to 0.074, 0.047 and
   0.105 %, but the differential phase margin fell to 46 to 51 degrees.
2. The input pair at half width (12/1) cut Cin in half, but its gm fell
   with it (GBW 15.8, 21.4 and 12.8 MHz), so the loss only fell to 0.080,
   0.051 and 0.107 %.
3. The pair at 12/0.5 met the row (0.023, 0.011 and 0.040 %) with at
   least 71 degrees of margin. Its lower output resistance refers the
   cascode and CH2 errors to the input more strongly, and the static
   offset (mean of the straight and crossed operating points, which
   tracks the chopped reading within 15 uV) rose to 76, 78
   and 101 uV worst of 20 at tt, ss_cold and ff_hot, against 50 to 61 uV
   with the 24/1 pair.

Row 1 binds and the charge-loss bound is the project's own, so the pair
stays at 24/1 and the row stays open. The error model carries the loss
as a term of its own and will show what it costs in SNDR.

With C1 at 3.91 pF (commit d0463e0) the row reads 0.0751, 0.0436 and
0.1122 % at tt, ss_cold and ff_hot, with GBW 20.1, 27.4 and 15.9 MHz.
Near zero input the bit at each chopper edge repeats, so the loss turns
into an offset of up to ε·VREF/8, 84, 49 and 126 uV, against about 17 uV
in the offset budget (ε = 0.015 %). Three more attempts were run on
ota1_loop at the three corners, each on a copy of the code with the
bench's bias, C1 and sum load changed to match, and none was kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Loss (%), tt / ss_cold / ff_hot
     - Differential phase margin (degrees)
   * - none (C1 = 3.91 pF)
     - 0.0751 / 0.0436 / 0.1122
     - 66.3 / 61.0 / 61.7
   * - OTA1 bias 7.5 uA in place of 5 uA (bias mirror 6/4)
     - 0.0731 / 0.0356 / 0.1121
     - 45.3 / 36.4 / 53.6
   * - C1 = 7.82 pF (62.3 um a side), X1 load 0.5 pF
     - 0.0401 / 0.0238 / 0.0588
     - 59.6 / 55.0 / 54.8
   * - C1 = 5.87 pF (53.9 um a side), X1 load 0.375 pF
     - 0.0517 / 0.0304 / 0.0765
     - 62.4 / 57.3 / 57.9

More bias current raised the GBW (25.5, 43.2 and 18.7 MHz), but the pair's
gate capacitance grew with its inversion level, so ε hardly moved and the
margin was lost. A larger C1 divides ε, and 5.87 pF keeps the margin at
every corner, but it still leaves 58 to 86 uV and needs the X1 weight of
the sum and the integrator-2 gain scaled with it, which the loop
coefficients and the model must follow. No circuit outside the drawn core
was found whose lost charge stops following the bit. The loss is charge
taken from Cin at the moment of the swap, in proportion to the current
through the summing node, and near zero that current is set by the DAC.
A return-to-zero DAC that held both outputs equal for a time W around
every clk falling edge would leave only the input's current there, but W
would have to be tens of ns for the virtual ground to settle, a DAC gain
of (T - W)/T about 10 % low that RDAC and the model would have to absorb,
so it was not tried. The row stays open.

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

The edge deck was run again at ss_cold with a step limit of 10 ps (a
scratch copy whose input steps come 0.3 ns later, because at 10 and 20 ps
ngspice stopped with "timestep too small" where an input step met a clock
edge; moved alone, the deck read as before). It counted the same five
still cycles, so the undecided latch that reads a one is the circuit's.
Its spread fell from 69 to 15 ps, so the deck's 0.2 ns step makes up most
of the spread it prints, well inside the row's 0.5 ns.

The whole circuit showed this dead zone for a time as DAC edges landing
late, which was the simulator. The harness's timestep guide then ended
18.5 ns after CLK, and across a regenerating node the simulator took steps
of nanoseconds, which damp the regeneration. Runs of 1280 clocks at zero
input with the summing-node waveforms written out (recorded in the design
review, N1) found 1 to 2 % of the falling DAC edges at ss_cold 7 to 33 ns
late, a DAC term of -443 uV. With the guide over the latches' whole
decision (see "Timestep guide over every latch"), every DAC edge of such a
run lands within 75 ps of the others at ss_cold.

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

Resonator removed
-----------------

The resonator from X2 to the first summing node (a 63 MΩ T network)
closed a DC loop around both integrators with a gain of only
a2·Rres/R1, about 87. The loop then had a dead zone around zero input.
The error model with it read DC inputs of 0, 10, 30 and 60 uV as 0.1,
0.3, 0.8 and 17.2 uV over a long window, and the whole circuit at ff_hot
read exactly 0 in every 256-cycle window for inputs of 0, +100 and
+200 uV. The resonator, its legs and the 0.45 V cmref tap that only they
used are gone, so the loop filter is two plain integrators whose DC gain
is limited only by the OTAs.

The plain loop loses the 1.7 dB that the NTF zeros bought, and its SQNR
falls at fast RC. C1 and C2 were raised by 20 % (3.91 pF and 2.80 pF,
k1 = 0.21 and k2 = 0.29), which centres the loop for the RC spread. The
sum weights are unchanged.

On transistors the plain loop settles and holds at every corner
(``signoff sim signoff/phasedchop.toml main`` and ``stability``, commit
d0463e0, the ff_hot stability run with the peak swings of commit b849c09):

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - main, error at +0.3 FS
     - 0.068 %FS
     - 0.093 %FS
     - 0.093 %FS
   * - stability at -40 C, error / headroom
     -
     - 0.188 %FS / 0.513 V
     - 0.200 %FS / 0.368 V
   * - stability at 125 C, error / headroom
     -
     - 0.188 %FS / 0.358 V
     - 0.188 %FS / 0.347 V
   * - stability, recovery after the ramp
     -
     - 13.5 and 17.3 us
     - 12.5 and 13.6 us
   * - peak differential X1 / X2 at ff_hot
     -
     -
     - 0.45 / 0.51 V (-40 C), 0.34 / 0.26 V (125 C)

The worst headroom rose from 0.21 V (ff_hot, -40 C, with the resonator)
to 0.35 V.

Half-scale count
----------------

The counter's tight half-scale window (3072 ± 4 ones in 4096 clocks)
holds the density within 0.13 % of 0.75, about four times tighter than
row 3.
With R1t at the full 400 kΩ, the ladder tap (1.88 kΩ), its transmission
gate and St added about 2 kΩ to the half-scale path, and the density read
0.244 to 0.269 % low, near 3064 ones. R1t is now 2.7 kΩ shorter
(l = 1721.3 um). The halfscale bench prints the count that its density
implies (the 256-cycle sinc² density times 4096, with a step of 0.25), and
the own row halfscale_count holds it to the tight window.
``signoff sim signoff/phasedchop.toml halfscale`` on the code of commit
d4c2d62 read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Density
     - Error (%)
     - Count over 4096
   * - tt
     - 0.75012
     - 0.0163
     - 3072.5
   * - ss_cold
     - 0.74957
     - 0.057
     - 3070.2
   * - ff_hot
     - 0.74976
     - 0.0326
     - 3071.0

R1t needed no further change.

Zero-mode figure
----------------

The plain loop's zero-input pattern slips, so one sinc² reading moves by
a step of 110 uV with the end of its window. The zero bench now reads the
mean of six readings whose windows end 128 clocks apart, the last at the
end of the run. Because neighbouring windows overlap by half, their
triangular weights add up to a flat weight over 768 clocks with a
128-clock ramp at each end. The noiseless model (phasedchop.model.simulate,
run from a scratch script that was not kept) gave this scatter of the
figure over every window position from clock 64 to 6000, as rms and
largest magnitude in uV:

.. list-table::
   :header-rows: 1

   * - Readings
     - Default Errors, zero input
     - Plain loop, zero input
     - Plain loop, 0 to 110 uV
   * - 1
     - 85.0, 220
     - 69.5, 110
     - 77.4, 210
   * - 2, 128 apart
     - 38.1, 110
     - 34.7, 55
     - 32.2, 100
   * - 4, 128 apart
     - 21.6, 55
     - 17.4, 27
     - 16.1, 50
   * - 6, 128 apart
     - 12.7, 37
     - 11.6, 18
     - 10.6, 34
   * - 8, 128 apart
     - 9.8, 27
     - 8.7, 14
     - 8.0, 24
   * - 6, 256 apart
     - 27.2, 92
     - 11.6, 18
     - 35.1, 110

The model's default loop still held the resonator and the earlier
capacitors, so the plain loop (no resonator, C1 3.91 pF, C2 2.80 pF) was
run beside it, at zero and at inputs from 0 to 110 uV in 10 uV steps
against the reading over 16384 clocks. Windows 256 clocks apart scatter
two to three times as much for the same count, except at exactly zero in
the plain loop, because their weights do not add up flat. Six readings hold the scatter near 12 uV rms and under
37 uV, and eight would cost 256 more clocks for about 3 uV.

The run is 970 clocks long, and the first window opens at clock 75, 25 us
after the supply ramp. A 1226-clock run of the same bench showed no drift
from there (windows ending at clocks 330 to 1226 in 128-clock steps read
-220, -110, -110, -220, -110, 0, -220 and -110 uV). At tt the zero bench
took 7.2 CPU-min (user time of ``signoff sim``), against 2.2 CPU-min for
the 330-clock halfscale bench at the same corner. The waveform is written
with 15 digits of time, so the time column keeps increasing over the long
run.

``signoff sim signoff/phasedchop.toml zero --corner tt`` on the code of
commit 3ec6b98 read -128.2 uV, from readings of -220, -110, -110, -220,
-110 and 0 uV. The run has no mismatch, so this is a systematic offset of
the whole modulator at tt, which the last single reading (0 uV) had
hidden. The row misses. Two variants of the bench were run once at tt
with ``signoff sim`` through a scratch configuration outside the
repository (decks not kept). At trtol = 1 it read -128.2 uV again, from
readings of -110, -220, 0, -220, -110 and -110 uV (9.6 CPU-min), so the
loose tolerance does not cause it, and the mean held where single
readings moved. With the chopper bypassed it read 0.0 uV (readings 0, 0,
0, 0, -110 and +110 uV). The offset therefore comes with the chopper in
the loop, while the core bench reads only 1.4 uV without mismatch. The
charge lost at the chopper edges, which locks to the bit pattern near
zero, is the likely term, but it was not shown. The noiseless plain-loop
model over 16384 clocks reads -58 uV at zero input with an edge loss of
0.090 % (the charge_loss row at tt) and +19 uV with a DAC skew of 11 ps,
so the model's loss term alone falls short of the transistors.

Offset attribution
------------------

Row 1's worst sample is sample 13 at every corner. Scratch copies of the
offset bench, run by hand outside the repository with the run folder's
ngspice init file and not kept, gave each device of the drawn core, of the
clock generator and of both delay cells in turn a threshold step of 2 mV
(a source in series with its gate), and each resistor segment a body 1 %
longer. Each read the change of the chopped offset over four chopper
periods after two, and the change per unit step was multiplied by that
device's one-sigma draw from the kit's matching coefficients
(sw_mm_vth0 / sqrt(l w mult), times the size factor by which nfet_01v8
scales its whole threshold shift, and 2.06 % / sqrt(w l) for the body of
res_high_po). The nominal circuit read 2.3 uV at tt and 5.9 uV at ff_hot
(1.98 V, 125 C). The full 16-period bench gave the same sensitivity within
1 % for the three largest terms, and a step of -0.5 mV gave it for the two
largest. ff_hot was run for 31 devices: the cascodes, pair, loads, sinks,
stage 2 and Rs of the core, four switches, two CMFB devices and xm_ch1n.
One-sigma terms in uV, root sum of squares within each group:

.. list-table::
   :header-rows: 1

   * - Devices
     - tt
     - ff_hot
   * - NMOS cascodes xmcp, xmcn (4 × 10/2 um)
     - 34.3
     - 47.6
   * - PMOS cascodes xmkp, xmkn
     - 12.3
     - 17.2
   * - Rs, 8 segments
     - 11.0
     - 14.3
   * - clock generator, 41 devices
     - 11.7
     - 
   * - input pair (chopped)
     - 8.0
     - 6.1
   * - PMOS loads (chopped)
     - 4.2
     - 3.0
   * - CMFB sinks (chopped)
     - 3.5
     - 3.1
   * - stage 2 NMOS
     - 3.5
     - 7.0
   * - CH1
     - 2.6
     - 1.5
   * - fixed sinks, CH2n, stage 2 PMOS, CH2p
     - 1.2 or less each
     - 
   * - CMFB amplifier, bias, delay cells, Miller resistors, sense resistors
     - 0.2 or less each
     - 
   * - all
     - 41.3
     - 

Nearly all of the clock generator's term is the chopper clock's input
inverter (xm_ch1n, 0.42/0.15 um, 55 mV sigma with the size factor), and
its 2 mV step moved the offset by 0.4 uV, near the simulator's noise. Steps
of +56 and -56 mV moved the offset by -1.5 and +7.1 uV, so its term is a
few uV. Each NMOS cascode is 24 uV sigma at tt and 34 uV at ff_hot (64 and
88 uV of offset per mV of threshold). The offset budget allows 5 uV for
the cascodes and stage 2 together.

Each device's own draw in sample 13 (delvto of every MOS and the value of
every resistor, read from the sample's deck) times its sensitivity gives
-76.7 uV at tt and about -108 uV at ff_hot, against -71.75 and -106.55 uV
measured. Its NMOS cascode xmcn (X15 in the extracted netlist) drew
-0.94 mV (-2.5 sigma), which alone moves the offset by -60 uV at tt and
-83 uV at ff_hot. Over the 20 samples at tt the core's terms alone track
the measured magnitudes within 22 uV. The largest term lies inside
the drawn core, which was left as drawn, so no fix was made. A larger
cascode area (the term falls as 1/sqrt(W L)), a higher fold-node
resistance, or chopping the cascodes would each reduce it, and none of
them was tried here.

Chopper-edge charge measured in transient
-----------------------------------------

With the plain loop the zero bench read -128.2 uV at tt without a
mismatch draw, and 0.0 uV with the chopper bypassed, while the model
then read +42 uV. Near zero the bitstream of that run (commit 3ec6b98)
alternates, and the clocks that hold a chopper edge carry a zero in 77 %
of cases against 50 % overall, so any charge error at the edges that
follows the bit reads as offset.

The own row ``charge_loss`` estimated the loss as 2 Cin / (C1 2π GBW T).
A transient of integrator 1 was set up to measure it instead: the
extracted core with clockgen, the retimer and the DAC, zero input, the
bit toggling every clock, and the chopper edges placed on the clocks of
one bit and then of the other. X1 is read every 8 clocks, its drift per
edge less the known leak of a 100 MΩ bench resistor across C1 is set
against the slope that the edge interrupts, and the part that changes
sign with the bit is the loss. With C1 at 3.91 pF, scratch runs through
``signoff sim`` (decks under build/, not kept) read 0.25 % at tt, 0.21 %
at ss_cold and 0.38 % at ff_hot, three to six times the row's 0.075 to
0.11 % and far above the 0.015 % that the offset budget allows. With the
demodulator driven from ideal sources the loss read 0.256, 0.251 and
0.264 % for delays of 0.3, 3.2 and 6.4 ns, so it does not come from the
shaping RC or the delay. The virtual-ground error in that run was
5.9 mV against a clock's step, which puts about 156 fF a side behind
the input chopper, close to the input pair's gate capacitance. The
formula's error lay in the GBW. The model bench read OTA1's unity
crossing (39.8 MHz at tt), which the nulling zero lifts, while the
integrator's error follows the one-pole gain-bandwidth, 15.3 MHz at tt.

The model bench now takes the loss from this transient (``edge_loss``),
the OTA gain-bandwidth from the gain at 1 MHz on the one-pole slope, and
the chopped input noise from a fit of the held spectrum from 50 to
500 kHz as white + flicker/f + a rise in f² (the white part). The old
estimate, the held density around 192 kHz, carried C1's rise of OTA1's
noise gain with frequency and read high once C1 grew. Fed with the
3.91 pF figures of ff_hot and 0.38 % of loss, the model read 70.3 dB of
SNDR against the 72 dB row.

A single-bit loop ignores the scale of its first integrator, so C1 could
grow without changing the bitstream of the ideal loop. The
virtual-ground error and with it the loss fall as 1/C1, and X1, X2 and
the comparator input shrink by the same factor. In the model with the
ff_hot figures and the loss scaled as 1/C1, C1 at 1.5, 2, 2.5 and 3 times
3.91 pF read 72.2, 73.2, 73.7 and 74.0 dB. C1 is now 9.78 pF (2.5 times,
k1 = 0.084). ``signoff sim signoff/phasedchop.toml model`` on commit
51a2695 read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB), row at least 72
     - 75.06
     - 74.36
     - 74.37
   * - DR (dB), stretch at least 78
     - 76.51
     - 77.10
     - 75.52
   * - zero-input reading (uV), row at most 100
     - 68.1
     - 30.5
     - 75.4
   * - DC-transfer error over its budget, row at most 1
     - 3.84
     - 2.21
     - 3.79
   * - edge loss (%), own row at most 0.05
     - 0.077
     - 0.057
     - 0.114
   * - OTA1 / OTA2 gain-bandwidth at 1 MHz (MHz)
     - 15.3 / 4.8
     - 16.1 / 4.8
     - 14.3 / 4.7
   * - chopped input noise (nV/√Hz)
     - 251.5
     - 242.7
     - 265.2

The row ``charge_loss`` now reads the transient figure, keeps its
0.05 % and stays open. ota1_loop still prints the formula's figure
(0.030, 0.018 and 0.045 % with C1 at 9.78 pF), which is no longer
judged. The larger C1 took OTA1's differential phase margin at ss_cold
from 62.2 to 57.1 degrees (ota1_loop, commit 51a2695).

DAC edge skew
-------------

The model bench read the differential DAC's rising less falling delay as
0.011, -0.022 and 0.024 ns at tt, ss_cold and ff_hot, which shifts the
reading by VREF·skew·0.72/T, 47 uV near zero for 24 ps. In the retimer's
slave, sb followed sa through an inverter, so q (from sb) lagged qb (from
sa) by about 80 ps at tt, and that lag differed between the two edge
senses by the inverter's own rise and fall asymmetry. The DAC's PMOS
pull-up and NMOS pull-down edges then met at different points for the two
senses.

The own bench ``dac_skew`` (benches/dac_skew.sp) drives the retimer from
clockgen's clkr with CLK at 0.5 ns edges, loads q with the DOUT buffer and
both DAC outputs with RDAC into summing nodes held at 0.45 V, and toggles
the bit for ten clocks. It prints the skew twice, at the zero crossing of
the differential voltage and as the charge-equivalent delay of the
differential current (the delay of an ideal step that carries the same
charge), and the row takes the larger magnitude. The offset follows the
charge. The two figures had opposite signs on the first retimer (12.9
and -7.9 ps at tt), because the two sides switched 80 ps apart with
unequal edge shapes.

The retimer's slave now writes sa and sb each through its own gate from
its own buffer chain off the master, and both slave keepers are clocked
inverters that are off while the slave is open. The keepers are small
and equal, and the supply-ramp state comes from the two MIM capacitors
alone. Each step below was run with ``signoff sim signoff/phasedchop.toml
dac_skew`` on a working copy and is given as crossing / charge figures in
ps.

.. list-table::
   :header-rows: 1

   * - Retimer
     - Nominal
     - tt, mismatch samples
   * - sb from sa through an inverter (commit d0463e0)
     - tt 12.9 / -7.9
     -
   * - both slave nodes through gates, keepers clocked with the old
       skewed sizes (strong pull-up on sa, strong pull-down on sb)
     - tt 24.5 / 15.4
     -
   * - keepers small and equal
     - tt 5.3 / -2.7
     -
   * - mc loaded like mb
     - tt 3.9 / -3.4
     -
   * - mc from its own inverter off ma, so the kick that the opening
       slave gives mb stays off sb's source
     - tt 1.7 / 2.0, ss_cold -0.5 / 0.9, ff_hot 3.4 / 3.7
     - 20 samples: -13.6 to 15.5 (sigma 6.6), 15 of 20 over 3 ps
   * - slave gates, master outputs and drivers two to four times wider
     - tt 0.2 / 0.6
     - 8 samples: -2.6 to 2.9 (sigma 1.7) / -1.8 to 2.7 (sigma 1.5)
   * - slave gates 5.04/10.08, master outputs 3.36/6.72, drivers 5.04/10.08
       and 12/24 (commit 38d03ef)
     - tt 0.5 / 0.5, ss_cold 0.9 / 0.8, ff_hot 0.4 / 0.6
     - first 4 of 8 samples: 1.3, -0.6, 0.8, 1.0
   * - master outputs back to 1.68/3.36
     - tt 0.2 / 0.5
     - 8 samples: -2.2 to 1.9 (sigma 1.6) / -1.7 to 1.8 (sigma 1.4)
   * - master outputs 3.36/6.72 each at the end of its own chain off ma
       and mb (commit f0e379a)
     - tt 0.2 / 0.4, ss_cold 0.3 / 0.5, ff_hot 0.4 / 0.5
     - 20 samples at each corner, worst magnitude: tt 1.7 / 1.8,
       ss_cold 3.9 / 3.1 (2 of 20 over 3 ps), ff_hot 1.9 / 2.0

The master outputs of commit 38d03ef loaded ma with 10 um of gate, and the
edge bench's spread grew from 0.039 to 0.191 ns at tt (0.105 and 0.190 ns
at ss_cold and ff_hot), because a late comparator decision then reached
the slave later. The buffer chains of commit f0e379a leave ma 3.8 um of
gate, and the spread reads 0.165 ns at tt, within the 0.5 ns of its row.
The DAC bench reads 0.42 uV sigma of offset over 20 samples at tt, and
276 ohm of on-resistance at ss_cold, with the new retimer (dac.spice did
not change). The edge spread reads 0.069 and 0.134 ns at ss_cold and
ff_hot.

The row is met at tt and ff_hot and missed at ss_cold, where the 20
samples have a sigma of 1.7 ps and a mean of 1.0 ps, against 0.3 ps
nominal. At 3.9 ps the skew costs 7.8 uV of offset. DAC switches twice as
wide (pull-up 112/0.35, pull-down 12/0.15) with the retimer's drivers at
7.56/15.12 and 24/48 read 2.1, 2.2, 0.8, 0.3 and 3.3 ps on ss_cold samples
1 to 5, against 2.5, 1.5, 1.7, 0.2 and 3.2 ps, so the DAC switches are not
the main part of the spread there, and the change was taken back. On ss_cold samples 5 and 18 the mean of the two
outputs' half-swing crossings is the same for both edge senses within 1 ps,
while the bench reads 3.2 and -3.9 ps, so the skew there comes from the
shape of the edges near the bottom of the swing, where the lvt pull-up
turns on only once its gate is below about 0.4 V. Which devices set that
shape was not found.

The bench first held the time step under 0.05 ns and took about 34 s a
run, so the row's 60 runs would have added about 35 CPU-min to CI. With
the step left to the tolerances (at most 1 ns, reltol = 1e-6) a run takes
9 s, and at tt and ss_cold without mismatch the figures moved by at most
0.04 ps (0.22 and 0.28 ps of crossing skew against 0.18 and 0.14 ps,
0.355 and 0.487 ps of charge skew against 0.346 and 0.502 ps; ``signoff
sim signoff/phasedchop.toml dac_skew`` on commit 286d4dd and with the
step changed).

The row's miss at ss_cold is the circuit's, not the step's. ``signoff sim
signoff/phasedchop.toml dac_skew --corner ss_cold --samples 20`` on commit
6f91826 read 3.82 ps worst (sample 18, 2 of 20 over 3 ps) as the deck
stands, and 3.88 ps worst (sample 18, 2 of 20 over 3 ps) on a copy whose
step limit was 0.1 ns; the one-sigma spread of the figure moved from 0.94
to 0.98 ps. The copy took 669 s of user CPU against 277 s.

Equal times in a written waveform
---------------------------------

ngspice's wrdata prints time to about 14 digits, so a run of 2600 cycles
wrote two rows with the same time at 400.8 us, and the readout rejected
the waveform as "time does not increase". The readout now accepts rows
of equal time and still rejects time that runs backwards, naming the
row. tests/test_readout.py holds a case for each and one for a waveform
whose time never moves.

Long-window DC sweep
--------------------

``make dcsweep`` runs benches/dcsweep.sp, the whole-circuit harness in
normal mode after a 5 us supply ramp, through benches/dcsweep.toml, at 0,
+100 uV, -100 uV and +0.5 of full scale and at tt, ss_cold and ff_hot.
The configuration lies outside signoff/, so CI never runs it. Each run
lasts 2304 clocks. ``phasedchop.post sweep`` leaves out the first 256
(83 us after the first clock) and reads the next 2048 through two
cascaded 1024-cycle boxcars (a step of 1.7 uV), each half through two
512-cycle boxcars, and every consecutive 256-cycle window from the first
clock. It also prints the mean bit (as ±1) at the chopper edges of each
half and the change between the halves of the mean of each slow node:
cm65, cm80, both bias outputs, and the differential and common-mode
parts of X1, X2, the comparator sum and the summing nodes. A run of 768
clocks at tt and zero input checked the target in 6.3 min of wall time.
Two full runs at tt were made here, one at a time beside other work.
The full sweep was not run.

.. list-table::
   :header-rows: 1

   * - Input
     - Reading (uV)
     - Halves (uV)
     - Bit at chopper edges
     - 256-cycle windows (uV)
     - Code, wall time
   * - 0
     - 77.2
     - 130.5, 13.7
     - 0.547, 0.375
     - -220, 110, 220, 110, 110, 110, 110, 0, 220
     - commit 38d03ef, 21 min
   * - +100 uV
     - 135.6 (error 35.6)
     - 171.7, 96.1
     - 0.375, 0.094
     - -110, 110, 220, 220, 220, 110, 110, 220, 220
     - commit f0e379a, 40 min

The two commits differ only in the retimer's master buffers, and both
read under 1 ps of DAC skew at tt.

Power-up settling
-----------------

Between the halves of the long window, cm65, cm80 and both bias outputs
moved by less than 2 uV, and the common mode of X1 and of the summing
nodes by 30 and 25 uV, the same in both runs. The differential readings
fell by 117 and 76 uV, while X2's differential mean moved by -5.0 and
+1.0 mV and the comparator sum's by -2.8 and +0.6 mV. The references,
the bias and the common-mode loops have settled, so they do not make the
drift. The loop's idle pattern does: in both runs the mean bit at the
chopper edges fell between the halves, and the reading with it. Over
512-cycle windows stepped by 64 cycles, the reading less the input
follows the mean bit at the chopper edges with a correlation of 0.84 (0
input) and 0.78 (+100 uV) and a slope of 446 and 255 uV per unit. The
charge loss of the row ``charge_loss`` (ε = 0.075 % at tt) accounts for
only 84 uV per unit, ε·VREF/8, so more of the chopper-edge error follows
the bit than Cin's charge. Which part (the output chopper acting on the
signal that the bit sets, or the shaping RC) was not isolated. X2's DC
level moved by millivolts between the halves, and the pattern's phase
against the chopper with it, so a reading near zero depends on where its
window lies until that bit-following error is removed.

These runs had C1 at 3.91 pF, and the charge_loss row then read the
estimate of its old formula (0.075 % at tt). The transient of integrator 1
later measured 0.25 % at tt with that C1, or ε·VREF/8 = 281 uV per unit,
which accounts for most of both slopes. With C1 at 9.78 pF and the
corrected harness, the core term of the charge balance follows the mean
bit at the chopper edges at 76 to 80 uV per unit at tt, 66 at ss_cold and
about 100 at ff_hot, against ε·VREF/8 of 91, 71 and 131 uV from the
charge_loss row (see "Numerical floor"). The reading after power-up is
taken up under "Mode changes".

Long-window DC sweep with C1 at 9.78 pF
---------------------------------------

``make dcsweep SWEEP_JOBS=4`` was run in a clean clone of commit 60358d2
(C1 at 9.78 pF, the symmetric retimer, R1 90 Ω short), four runs at a
time beside other work, 20 to 40 min of wall time a run. The table gives
the long-window reading less the input in uV, then the readings of the
two halves of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - +100 uV
     - -100 uV
     - +0.5 FS
   * - tt
     - -5.2 (-13.7, -6.9)
     - +1.3 (+16.7, -3.9)
     - +19.3 (+31.3, -3.0)
     - -1073
   * - ss_cold
     - -415.4 (-679.8, -199.1)
     - -259.6 (-278.5, -189.3)
     - -222.7 (-160.9, -366.9)
     - -1198
   * - ff_hot
     - +75.5 (+68.7, +82.4)
     - +78.5 (+78.5, +92.3)
     - +38.2 (+52.0, +24.5)
     - -1181

At +0.5 FS the 1 kΩ source against R1 alone reads 1125 uV low, so the
gain of the rest of the path is within 0.02 % at tt and ss_cold. At tt the
whole modulator reads its small inputs within 20 uV. At ff_hot it reads
them with an offset of about +60 uV, and at ss_cold with one of about
-300 uV that moves by up to 480 uV between the halves of the window, while
cm65, cm80 and both bias outputs moved by less than 2.3 uV. The 256-cycle
windows of the ss_cold zero run read -1538, 0, -1868, -110, -330, -989,
-439, -110 and -110 uV, where those of tt stayed between -110 and 0 uV.

The ss_cold offset is not explained. The chopper edges found mostly a
zero in the first half of each run (mean bit -0.55 to -0.70), but the
offset is several times the largest that the measured edge loss can give,
ε·VREF/8 or about 70 uV. The model at ss_cold, with every block figure of that
corner, reads 34 uV at zero input. The core's own chopped offset there is
-2.1 uV nominal. The comparator's falling decisions below 266 uV are not
done when the retimer clocks at ss_cold, and with C1 2.5 times larger the
comparator's input is smaller (11.7 mV rms against 14.9 mV at tt), but
only 1.8 % of the decisions fell below 0.27 mV in that run. Earlier runs
with C1 at 3.26 pF and the resonator read -0.022 %FS (-198 uV) at zero
input at ss_cold over 256 cycles (agreement bench), so an offset of this
order was there before C1 grew. It stood in the pending list
(``whole_offset_ss_cold``).

The ss_cold figures of this sweep were a design failure of the bench, not
of the circuit. The harness's timestep guide ended 18.5 ns after CLK,
while at ss_cold a falling comparator decision under 268 uV is still
resolving then, and the retimer's master with it. With steps of
nanoseconds across the regenerating nodes, some falling DAC edges landed
7 to 33 ns late, so the DAC delivered less charge on the falling sense
than the bits say, which the loop read as -443 uV (design review, N1).
The guide now covers every latch's decision, and the sweep on the
corrected harness is under "DC sweep on the corrected harness".

Timestep guide over every latch
-------------------------------

The harness's timestep guide now puts a breakpoint every 0.5 ns from each
rising CLK edge to 60 ns after it, where it used to cover 12.5 to 18.5 ns
in 1 ns steps. The StrongARM starts to decide at the edge, the retimer
clock rises 9.4 to 26.4 ns after it over the supply and temperature
crossings, and the retimer's master must resolve before its slave drives
the DAC. A comparator decision that ends after the retimer clock no
longer reaches the bit, because the undecided latch reads a one (see
"Comparator metastability"). In the 1280-clock zero-input runs of the
next section, the slowest StrongARM decision (its two outputs more than
VDD/2 apart) ended 36 to 38 ns after CLK at ss_cold, with 2 to 3 of
1024 decisions after 15 ns, and by 14 ns at tt and 9 ns at ff_hot.

The CPU time of the guide was taken on the zero bench cut to 200 clocks
at ss_cold (``signoff sim`` of scratch copies of commit 8a78c7d, five at
a time on the loaded machine):

.. list-table::
   :header-rows: 1

   * - Guide
     - User CPU
   * - 12.5 to 18.5 ns, 1 ns (before)
     - 102 s
   * - 0 to 60 ns, 1 ns
     - 160 s
   * - 0 to 60 ns, 0.5 ns (now)
     - 219 s
   * - 0 to 170 ns, 1 ns
     - 286 s
   * - the old guide and a 0.5 ns step limit
     - 262 s

The guide of 0.5 ns to 60 ns is the one whose runs had every DAC edge in
place, and it about doubles the CPU time of every whole-circuit bench.
It does not cover every decision: two runs of the DC sweep at ss_cold
each had one DAC edge far behind the others (see "DC sweep on the
corrected harness"). The harness's guide now runs every 1 ns to 175 ns
after CLK (see "Guide past the falling clock edge").
The model bench's decks carry guides of their own (see "Model bench
decks and latch guide"). The other decks with a latch step finely
already: the comparator deck at 20 ps, the edge deck at 0.2 ns, the
quantizer offset deck at 0.5 ns, and the DAC skew deck at 1 ns with
reltol = 1e-6 and data that settle a quarter period before each clock.

Numerical floor
---------------

The harness's setting (trtol = 3, KLU, the guide of "Timestep guide over
every latch") was compared with a reference at reltol = 1e-4 and the same
guide, on the charge balance of zero-input runs in normal mode over 1022
clocks after 256. The runs were ``signoff sim`` of benches/dcsweep.toml
at each corner, on scratch copies of commit 8a78c7d with the new guide
and a deck that wrote the summing-node waveforms in its own columns. Their
balance was taken afterwards with phasedchop/balance.py of commit 08bdde8
on the run folders' waveforms, and R1·C1 from the zero bench's copies of
the drawn devices. The edge bit is the weighted mean bit (as ±1) of the
clocks that hold a chopper edge. Figures in uV.

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - DAC
     - virtual ground
     - core
     - net
     - sinc² reading
     - edge bit
   * - tt, trtol 3
     - -3.8
     - 4.1
     - 13.7
     - 14.0
     - 13.7
     - 0.17
   * - tt, reltol 1e-4
     - 0.7
     - 4.4
     - 15.5
     - 20.5
     - 27.5
     - 0.20
   * - ss_cold, trtol 3
     - 2.0
     - -3.4
     - -37.4
     - -38.7
     - -41.2
     - -0.56
   * - ss_cold, reltol 1e-4
     - 0.6
     - -4.0
     - -41.0
     - -44.4
     - -48.1
     - -0.62
   * - ff_hot, trtol 3
     - 2.9
     - 8.3
     - 53.5
     - 64.6
     - 61.8
     - 0.52
   * - ff_hot, reltol 1e-4
     - 1.0
     - 3.0
     - 1.7
     - 5.7
     - 6.9
     - 0.06
   * - ff_hot, +0.09 uV in, trtol 3
     - 2.4
     - 7.5
     - 46.2
     - 56.1
     - 54.9
     - 0.45
   * - ff_hot, +0.09 uV in, reltol 1e-4
     - 1.0
     - 2.9
     - 0.8
     - 4.8
     - 6.9
     - 0.05
   * - ff_hot, chopper bypassed, trtol 3
     - 1.3
     - 0.3
     - 0.0
     - 1.6
     - 0.0
     -
   * - ff_hot, chopper bypassed, reltol 1e-4
     - 1.7
     - 0.3
     - 0.0
     - 2.0
     - -6.9
     -

The floor, the difference of the nets, is 6.5 uV at tt and 5.7 uV at
ss_cold, and 0.4 uV at ff_hot with the chopper bypassed. The DAC terms
agree within 4.4 uV everywhere. At trtol 3 the DAC edges of a run spread
over 73 to 135 ps, at reltol 1e-4 over 2 to 11 ps.

At ff_hot with the chopper running the two settings settle into
different idle patterns. At trtol 3 the bit at the chopper edges is
mostly a one (edge bit 0.45 to 0.52), at reltol 1e-4 it is balanced
(0.05), and a change of the input by 0.09 uV kept each run in its own
pattern. A further reference at reltol = 1e-5 (the same scratch copy,
60 CPU-min) took the pattern of trtol 3, with an edge bit of 0.62, DAC
0.9, virtual ground 9.3 and core 61.7 uV, a net of 71.9 uV and a sinc²
reading of 61.8 uV, 7.2 uV from the harness's net. The core term follows the edge bit at 102 uV per unit, against
ε·VREF/8 = 131 uV from the charge_loss row's 0.116 %, so the nets differ
by 51 to 59 uV, the chopper-edge loss locked to the pattern. Which pattern the
loop takes is decided by details that both settings resolve differently,
and reltol = 1e-4 alone took the other pattern: a reference at
reltol = 1e-4 on an earlier copy of the harness read +67 uV there
(design review, N1), the pattern that trtol 3 and reltol 1e-5 take here. At tt and
ss_cold the edge bits of the two settings agree within 0.07, and the
core term per unit of edge bit within 5 %, 76 to 80 uV at tt and 66 to
67 uV at ss_cold.

So the harness holds the summing-node arithmetic to a few microvolts at
every corner in these runs, and it keeps trtol = 3. The DC sweep later
found single late DAC edges at ss_cold that the guide's window misses
(see "DC sweep on the corrected harness"). A whole-circuit reading near zero
still carries the chopper-edge loss times the edge bit, up to about
ε·VREF/8 (91, 71 and 131 uV at tt, ss_cold and ff_hot). At ff_hot the
floor against reltol = 1e-5 is 7.2 uV, but against the prescribed
reference at reltol = 1e-4 it is 59 uV, because the pattern that the
loop takes there is not settled by the tolerance. That term
goes with the chopper-edge loss in the stage-1 rework. The CPU time of
a 1280-clock run was 28 min at trtol 3 and 35 min at reltol 1e-4, with
about twelve simulations sharing the eight cores. On the guide to 175 ns the floor is
3.5, 6.7 and 8.2 uV at tt, ss_cold and ff_hot, with both settings in the
same pattern at ff_hot (see "Guide past the falling clock edge").

Model beside the transistors
----------------------------

The noiseless error model and the whole circuit on transistors read zero
input in normal mode as below. The model's figure is model_zero_uv, the
mean over its 16 starts (``signoff sim`` of bench model on commit
64cc49f, the model bench of the CI run). The transistor figures are the
net of the charge balance of the zero-input runs in "Numerical floor",
at the harness's setting and at reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - model (uV)
     - transistors, trtol 3 (uV)
     - transistors, reltol 1e-4 (uV)
     - transistor core term per unit of edge bit (uV)
   * - tt
     - -54.1
     - +14.0
     - +20.5
     - 76 to 80
   * - ss_cold
     - -39.8
     - -38.7
     - -44.4
     - 66 to 67
   * - ff_hot
     - -54.8
     - +64.6
     - +5.7
     - 102

Both carry the chopper-edge loss locked to the idle pattern. In the
circuit its sign is that of the edge bit, which differs between runs,
and the model puts the loss of an edge on the bit that the DAC holds at
it, up to ε·VREF/8 per unit of edge bit (91, 71 and 131 uV). The model
reads negative at every corner, and its edge bit was not read out. So
the two agree within the loss term in size, and at ss_cold in sign. The
agreement row compares them at 0 and ±0.5 FS within 0.1 %FS, far above
either figure.

DC sweep on the corrected harness
---------------------------------

``make dcsweep`` (1280 clocks, the charge balance over the last 1024)
was run on commit cfe4ccb, the harness with the guide to 60 ns: tt and
ss_cold through the make target, five runs at a time, and ff_hot through
the same ``signoff sim`` command of benches/dcsweep.toml in a second
clone of the same commit, seven runs at a time, with the make target's
ff_hot runs stopped. Each run took about 30 min of user CPU on the shared
machine. The ss_cold column was then run again on commit 6f91826, whose
guide reaches 175 ns (see "Guide past the falling clock edge"), through
``signoff sim benches/dcsweep.toml dcsweep --corner ss_cold --at
uin=0,-3.3333e-5,3.3333e-5,1.1111e-4,-1.1111e-4,3.3333e-4,0.5 --at
cycles=1280 -j 7`` in a clone of that commit, about 35 min of user CPU
a run with twelve simulations on the eight cores; the table gives those
runs. Every DAC edge of their balance windows came 16.055 to 16.065 ns
after CLK. The tt and ff_hot columns were not run again on the longer
guide; at those corners every decision ends by 14 ns (see "Timestep
guide over every latch"). The table gives the reading less the input, then the DAC, virtual-ground
and core terms, in uV. At +0.5 FS the input path's term (the 1 kΩ source
against R1, -1024 to -1232 uV) is left out of the terms shown.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - +13.7 (-3.7, 4.1, 13.7)
     - -41.2 (-0.5, -3.1, -33.7)
     - +61.8 (2.9, 8.3, 53.5)
   * - -30 uV
     - +9.4 (-5.3, 3.9, 11.3)
     - -38.7 (-1.3, -3.8, -40.0)
     - +78.1 (4.2, 9.3, 65.0)
   * - +30 uV
     - +4.3 (-2.4, 3.5, 7.0)
     - -23.1 (2.6, -3.1, -34.4)
     - -30.0 (2.6, -0.7, -31.6)
   * - +100 uV
     - +3.0 (-0.6, 3.6, 7.7)
     - -24.5 (-0.6, -1.7, -22.7)
     - +64.8 (2.8, 7.9, 50.8)
   * - -100 uV
     - +45.1 (1.4, 6.8, 38.0)
     - -57.9 (2.3, -5.1, -50.8)
     - +38.2 (1.0, 6.2, 35.4)
   * - +300 uV
     - -18.5 (10.4, 0.5, -20.9)
     - +2.1 (-0.7, 2.1, 8.7)
     - +57.1 (0.6, 7.0, 44.5)
   * - +0.5 FS
     - -1084.9 (224.6, 2.7, -186.3)
     - -968.2 (233.3, 4.9, -180.1)
     - -1242.8 (243.5, -2.1, -244.7)

Near zero every error is the core term within about 15 uV, and the core
term follows the bit at the chopper edges as in "Numerical floor", so
the small inputs read with an offset of -58 to +78 uV whose sign is that
of the idle pattern's edge bit (at ss_cold -0.28 to -0.84 at every input
from -100 to +100 uV). At +0.5 FS the 1 kΩ source reads 1024 to
1232 uV low, and the DAC and core terms of ±180 to ±245 uV are the
DAC's and the chopper's share of a pattern that is no longer near half
density.

On commit cfe4ccb two ss_cold runs showed that the guide to 60 ns did
not cover every decision, and the column then read +9.0 to -511.1 uV
(-41.2, -36.9, -17.6 and +9.0 uV at 0, +30, +100 and +300 uV, -1208.5 uV
at +0.5 FS). At -100 uV one DAC edge came 66.6 ns after CLK, past the guide's end,
where the others came at 16.0 ns, and it alone makes the DAC term of
-460 uV. At -30 uV the DAC output changed only at the falling CLK edge,
163 ns after the rising one, at clock 296, so the post found no DAC edge
within half a clock of a changed bit and failed, as it must. A decision
that starts near its balance at ss_cold is still stepped across once the
guide ends, and it appears to hang until the falling clock resets the
comparator and opens the retimer's master; which latch hangs was not
read out. This was a design failure of the bench: the guide had to reach
past the falling CLK edge, and now does (see "Guide past the falling
clock edge").

Guide past the falling clock edge
---------------------------------

The guide to 60 ns left the DC sweep's late DAC edges at ss_cold (see "DC
sweep on the corrected harness"). A 512-clock copy of the sweep's -30 uV
run at ss_cold repeats the fault at clock 297: with that guide the DAC
output does not rise within half a clock of the bit's change. Each
setting below ran that case through ``signoff sim benches/dcsweep.toml
dcsweep --corner ss_cold --at uin=-3.3333e-5 --at cycles=512``, on
scratch copies of commit 9d76b7f with only the harness (or the deck's
step limit) changed, four to seven at a time on the eight cores. The
balance is over clocks 256 to 511, taken afterwards with
phasedchop/balance.py; the latest edge is over every clock from 40 whose
bit changes. The same run read 609 and 708 s of user CPU at two loads,
so the CPU times compare only roughly, while the counts of timepoints
compare exactly.

.. list-table::
   :header-rows: 1

   * - Setting
     - Timepoints
     - User CPU (s)
     - Latest DAC edge after CLK (ns)
     - Rise less fall (ps)
     - DAC term (uV)
   * - every 0.5 ns to 60 ns (the guide before)
     - 329,716
     - 609, 708
     - no edge at clock 297
     -
     -
   * - every 0.5 ns to 60 ns, every 1 ns to 175 ns
     - 584,205
     - 995
     - 16.064
     - -0.3
     - -3.4
   * - every 0.5 ns to 60 ns, every 2 ns to 175 ns
     - 448,776
     - 978
     - 16.060
     - 0.7
     - -2.9
   * - every 0.5 ns to 30 ns, every 1 ns to 175 ns
     - 505,588
     - 1076
     - 16.046
     - -1.5
     - 2.0
   * - every 0.5 ns to 20 ns, every 2 ns to 175 ns
     - 316,907
     - 708
     - 16.050
     - -0.4
     - 2.2
   * - every 2 ns to 175 ns
     - 252,261
     - 603
     - 16.068
     - 4.5
     - 2.4
   * - every 1 ns to 175 ns (now)
     - 451,560
     - 862
     - 16.059
     - -0.6
     - 1.8
   * - no guide, step limit 0.5 ns
     - 381,298
     - 701
     - 16.058
     - -2.9
     - 3.9
   * - no guide, step limit 1 ns
     - 211,096
     - 458
     - 16.034 (median 15.787)
     - 67.1
     - -65.1
   * - no guide, chgtol = 1e-16
     - 188,900
     - 742
     - 16.061
     - -0.1
     - 5.3
   * - no guide, chgtol = 1e-17
     - 260,344
     - 908
     - 61.2, at clock 74
     - -1.5
     - 4.2

Every guide that reaches 175 ns put every edge in place, and so did a
step limit of 0.5 ns. A step limit of 1 ns moved the median DAC edge
itself 0.2 ns early, and a tighter charge tolerance without a
guide still left one decision 45 ns late during settling. A breakpoint
costs about four timepoints, because ngspice takes its first step after a
breakpoint at a tenth of the shorter of the last step and the gap to the
next breakpoint, at integration order one, and the step grows back over
several more (dctran.c), so the cost follows the number of breakpoints
more than the window. The harness
takes a breakpoint every 1 ns from each rising CLK edge to 175 ns after
it (commit 6f91826): the fewest breakpoints that keep at least one a
nanosecond over every instant in which a latch may still be deciding.
The falling CLK edge comes 162.8 ns after the rising one; it resets the
StrongARM and closes the retimer's slave, which may then have to resolve
a level that its master left undecided, so the window runs 12 ns past it.
tests/test_decks.py checks the guide's spacing and window. Against the
guide to 60 ns it costs 1.37 times the timepoints and about 1.2 to 1.4
times the CPU time.

The ss_cold sweep on this guide is in "DC sweep on the corrected
harness", with every DAC edge 16.055 to 16.065 ns after CLK.

The numerical floor was taken again on commit 6f91826, as in "Numerical
floor": zero input in normal mode, 1280 clocks, the balance over the last
1024, with the harness's setting (the sweep's 0 uV runs at ss_cold, and
``signoff sim benches/dcsweep.toml dcsweep --corner tt,ff_hot --at uin=0
--at cycles=1280`` for the other two) and with a reference at reltol =
1e-4 and the same guide (a clone whose harness had only reltol added,
the same command at all three corners, 47 CPU-min a run). Figures in uV,
with the edge bit of the two halves of the window:

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - DAC
     - virtual ground
     - core
     - net
     - sinc² reading
     - edge bit
   * - tt, trtol 3
     - 1.6
     - 3.6
     - 9.5
     - 14.6
     - 20.6
     - 0.16, 0.06
   * - tt, reltol 1e-4
     - 0.5
     - 3.4
     - 7.3
     - 11.1
     - 0.0
     - 0.13, 0.16
   * - ss_cold, trtol 3
     - -0.5
     - -3.1
     - -33.7
     - -37.2
     - -41.2
     - -0.47, -0.59
   * - ss_cold, reltol 1e-4
     - 0.8
     - -3.9
     - -40.8
     - -43.9
     - -41.2
     - -0.56, -0.59
   * - ff_hot, trtol 3
     - 14.3
     - 9.3
     - 63.0
     - 86.6
     - 82.4
     - 0.75, 0.66
   * - ff_hot, reltol 1e-4
     - 0.9
     - 9.9
     - 67.6
     - 78.4
     - 68.7
     - 0.75, 0.66

The floor, the difference of the nets, is 3.5 uV at tt, 6.7 uV at
ss_cold and 8.2 uV at ff_hot, under 10 uV at every corner. At ff_hot the
two settings now settle into the same idle pattern, where on the guide to
60 ns they took different ones and read 51 to 59 uV apart. Which pattern
the loop takes is still decided by details below the floor, and the
chopper-edge loss reads that pattern as offset, so the floor at ff_hot
holds for these runs and not for every perturbation; the term goes with
the charge_loss row. Most of the ff_hot floor is the DAC term, 14.3 uV at
trtol 3 against 0.9 uV in the reference, and a DAC edge 64 ps after the
breakpoint at 16 ns is stepped first at a tenth of the 1 ns gap.

Charge balance of the first summing node
----------------------------------------

The zero bench and the DC sweep split the reading of their long window
into the charges that reach the summing nodes of integrator 1
(phasedchop/balance.py). Currents are counted into xp and xn and
referred to the input through R1, so each term is the voltage that it
adds to the reading. With R1 and Sm together equal to RDAC, the current
law at the two summing nodes, weighted by w(t) and integrated, gives::

   wmean(vin) + wmean(vdac) - 2 wmean(vx) = R1 C1 wmean(d(vx - vx1)/dt) + R1 wmean(icore)

where vin is v(inp) - v(inn), vdac is v(dacn) - v(dacp), vx is
v(xp) - v(xn), vx1 is v(x1p) - v(x1n), icore is the differential current
into the core and wmean is the integral under w. The weight w is the
sinc² window of the long reading in continuous time, the triangle of two
cascaded boxcars of half the window, with unit area. A one drives vdac
to -VREF, so the ideal DAC of the window's bits has the weighted mean
minus the weighted reading of the same bits. Rearranged, that reading
less the input is the sum of the terms below and the C1 term.

.. list-table::
   :header-rows: 1

   * - Figure
     - Term
   * - input_path_uv
     - wmean(vin) less the input, which is the drop across the two 1 kΩ
       source resistors. In zero and half-scale modes it is R1/R1t times
       the weighted mean of v(ladp) - v(ladn), less (R1/R1t - 1) times
       wmean(vx), less the mode's ideal input (0 or VREF/2).
   * - dac_uv
     - wmean(vdac) less the weighted mean of the ideal DAC of the same bits
   * - virtual_ground_uv
     - -2 wmean(vx)
   * - core_uv
     - minus the charge that R1 and RDAC carried and C1 did not store,
       which is what the core took (the input chopper and the input
       pair's gates) and what a mismatch of R1 with Sm against RDAC adds
   * - net_uv
     - the sum of the input path, DAC, virtual-ground and core terms
   * - c1_uv
     - R1 C1 times the weighted mean of the slope of C1's differential
       voltage (X1 side less summing side)
   * - reading_error_uv
     - the weighted reading of the window's bits less the input

net_uv equals reading_error_uv less c1_uv by construction, and the split
among the four terms is what the waveforms add. The weight is zero at
both ends of the window, so the charge that C1 holds there, up to one
clock's DAC charge, does not enter. By parts, the C1 term is R1 C1 times
the mean of C1's voltage over the first half of the window less that
over the second, times 4/T², so only the slow drift of C1's mean voltage
enters it, and an error of a few percent in R1·C1 moves it by a fraction
of a microvolt. A first version weighed every clock alike. Its C1 term
was up to 1.7 mV at the window's ends, and the harness's setting and the
reference at reltol = 1e-4 (see "Numerical floor") read the tt net 108 uV
apart, as an R1·C1 3 % off the copies' figure would. Weighted, the same
two runs read 6.5 uV apart, and net_uv falls within one step of the
long sinc² reading.

The window holds the long reading's bits, from the DAC edge that follows
the first of them to the one that follows the last. The ideal DAC's
edges, and with them the window's ends, are placed at the median delay
of the measured DAC edges after CLK, each edge read where vdac crosses
zero. Because rising and falling edges alternate, a delay common to both
cancels in the DAC term, and what stays is the difference between the
edge senses and the shape of each edge. A DAC output that does not cross
zero in the expected sense within half a clock after a changed bit fails
the post.

The decks write vin (or v(ladp) - v(ladn)), vdac, vx and C1's voltage on
the simulator's own timepoints, with one time column, to balance.txt.
The post integrates them with the trapezoidal rule, so a 100 ps DAC edge
counts by its true area. A linearized grid would spread it over a 50 ns
step. Both decks run a quarter clock past their last bit so that the
window holds that bit's DAC level. R1, R1t and C1 come from op and ac
runs, ahead of the transient, of copies of the drawn devices in the same
deck (benches/integ1_rc.spice), so R1·C1 is that of the run's corner
and temperature. At tt the copies read R1 = 399.3 kΩ, R1t = 396.7 kΩ and
C1 = 9.758 pF, so R1·C1 = 3.896 us.

tests/test_balance.py holds an integrator that obeys the balance exactly
on a piecewise-linear grid, with known DAC edge delays for each sense, a
known virtual-ground offset, a known input drop, a known core current
and a known extra bit, and checks that each comes back with its sign
and size. The expected DAC term of late edges is summed edge by edge
under the triangle in the test, apart from the post's integration of the
waveform.

Zero bench after settling
-------------------------

The zero bench runs 1280 clocks after the supply ramp. Its locked figure
is still the mean of six 256-cycle readings whose windows end 128 clocks
apart, the last at the end of the run, so the first window opens at
clock 385, after 256 clocks of settling (the loop leaves saturation 14 to
16 us after the ramp, and a reading settles 256 clocks after a change,
see "Mode changes"). The bench also prints the sinc² reading of the last
1024 clocks (two 512-cycle boxcars, a step of 6.9 uV) with its charge
balance. The own row zero_long_offset holds that reading to the offset
limit at ss_cold and ff_hot.

``signoff sim signoff/phasedchop.toml zero --corner tt,ss_cold,ff_hot``
on commit 9142b99, the corrected harness and the code of the CI run,
read the figures below, three runs at a time beside other simulations,
29.5 min of user CPU a run. The edge bit is the weighted mean bit (as
±1) of the clocks that hold a chopper edge over the long window, read
from each run's DOUT outside the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - offset_uv (mean of six readings)
     - 73.2
     - 36.6
     - 73.2
   * - readings (uV)
     - 0, -110, -110, -110, 0, -110
     - 0, 110, 0, 110, 110, -110
     - 110, 0, 110, 110, 0, 110
   * - long_reading_uv
     - -82.4
     - +48.1
     - +75.5
   * - net_uv
     - -76.3
     - +51.2
     - +71.4
   * - input_path_uv
     - 0.0
     - 0.0
     - 0.0
   * - dac_uv
     - 2.5
     - 2.0
     - 4.2
   * - virtual_ground_uv
     - -5.4
     - 6.4
     - 8.7
   * - core_uv
     - -73.4
     - 42.8
     - 58.4
   * - c1_uv
     - -6.1
     - -3.2
     - 4.2
   * - dac_delay_ns, dac_skew_ps
     - 15.245, -0.58
     - 16.014, -1.08
     - 16.072, -0.83
   * - r1c1_ns
     - 3896.5
     - 4780.9
     - 3153.4
   * - edge bit
     - -0.89
     - +0.61
     - +0.57

The core term carries the zero-mode offset at every corner and follows
the edge bit, at 83, 70 and 103 uV per unit at tt, ss_cold and ff_hot,
against ε·VREF/8 = 91, 71 and 131 uV with the losses of the charge_loss
row (0.081, 0.063 and 0.116 %). The charge that the input chopper takes
at its edges thus makes the zero-mode offset, and it reads as offset
because the zero-input pattern locks to the chopper with a mean edge bit
far from zero. Every row is met, the long reading at ss_cold and ff_hot
with 52 and 25 uV to spare.

Earlier runs of the same bench on the harness whose guide ended 18.5 ns
after CLK (commits 748f4ff at tt and 59287dd at ss_cold and ff_hot) read
long readings of -75.5, +54.9 and +89.3 uV with core terms of -65, +42
and +64 uV and DAC terms of 5.9, 2.9 and 9.2 uV. The DAC terms fell by
two to five times with the guide.

Model bench decks and latch guide
---------------------------------

The model bench's simulations are plain decks in benches/
(model_integrators.sp, model_dac_edges.sp, model_dac_levels.sp,
model_comparator.sp, model_chopper.sp and model_edge.sp). The bench puts
the corner's header, the netlist and the schematic cells that the netlist
does not define after each title line, and writes the retimer clock's
delay (decision) into the comparator deck and the pattern's shift into
the edge deck as .param lines before .end, where they override the
deck's defaults. ``signoff sim signoff/phasedchop.toml model --corner
tt`` printed every figure to the same digits on commit 8a78c7d, with the
decks held as Python strings, and on commit c4aebb9.

Before the guide, the decks with a latch ran with ngspice's default
largest step, the smaller of the print step and a fiftieth of the span.
That was 0.5 ns in the comparator's offset search, 0.2 ns in its
dead-zone search and 0.05 ns in the DAC-edge deck, and the edge deck gave
1 ns. A trapezoidal step much longer than a latch's regeneration time
constant damps the regeneration, so an undecided latch seems to hang in
the simulation only. Each of these decks now carries a guide source,
loaded by its resistor alone:

.. list-table::
   :header-rows: 1

   * - Deck
     - Breakpoints
     - Window
   * - model_comparator.sp
     - every 0.5 ns from 20 to 184 ns and from 700 ns to the end, every 0.1 ns from 700 to 730 ns
     - CLK high, because a falling decision near the offset can run until the comparator resets, and finest where the dead zones are read at the retimer clock
   * - model_dac_edges.sp, model_edge.sp
     - every 1 ns up to 30 ns after each rising CLK edge and from 160 to 170 ns after it
     - the 1 mV decision, the retimer clock (9.4 to 26.4 ns after CLK at the crossings) with the DAC edge behind it, and the retimer clock's fall with CLK

A scratch copy of the bench whose comparator deck stepped at most 10 ps
(``signoff sim`` at ss_cold, not kept) gave the reference. Against it,
breakpoints every 0.5 ns alone read the falling dead zone 1.4 % low,
and every 0.1 ns over the first 30 ns of the deciding clock brought it to
one step of the search (0.28 %). A 50 ps step limit over the dead-zone
search matched the reference as well but doubled the deck's run time.

.. list-table::
   :header-rows: 1

   * - Comparator deck at ss_cold
     - offset (uV)
     - rising dead zone (uV)
     - falling dead zone (uV)
   * - no guide (commit 8a78c7d)
     - -1.068
     - 0.1003
     - 266.3
   * - every 0.5 ns (commit f777c9b)
     - -1.373
     - 0.1003
     - 263.3
   * - every 0.5 ns, 0.1 ns from 700 to 730 ns (commit 64cc49f)
     - -1.373
     - 0.1003
     - 266.3
   * - 10 ps largest step, reference
     - -1.373
     - 0.1003
     - 267.0

The offset search's step is 0.3 uV, so the unguided deck read the offset
one step off. With the guide the other block figures moved by small
amounts (``signoff sim`` of bench model on commits 8a78c7d and 64cc49f):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt without
     - tt with
     - ss_cold without
     - ss_cold with
   * - DAC skew (ps)
     - 0.130
     - 0.056
     - 1.727
     - -0.405
   * - edge loss (%)
     - 0.08123
     - 0.08107
     - 0.0634
     - 0.06347

Every other block figure, the tt comparator figures among them, read as
before.

Steady DC-transfer figure
-------------------------

The noiseless model's DC transfer is chaotic in its block figures. From
the ss_cold figures of commit 64cc49f as printed, one run from reset read
a transfer ratio of 1.95, and with each figure moved by half a unit of
its last printed digit it read 3.15 (4.21 and 4.46 at ff_hot, 3.93 and
4.10 at tt). The bench therefore reads the zero-input reading, each
transfer error and the ratio as the mean over 16 starts, X1 and X2
displaced by 1 mV in 16 directions, and prints the standard deviation of
one start's ratio as model_transfer_scatter. One start's ratio mostly
lies near the mean, with a few starts well below it, so the scatter
itself moves from one set of inputs to the next. The 16 starts cost 12 s
of CPU time a corner against 0.7 s for one. ``signoff sim`` of bench
model on commit 64cc49f read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model_transfer_ratio, row at most 1
     - 3.875
     - 2.985
     - 4.483
   * - model_transfer_scatter
     - 0.477
     - 0.468
     - 0.924
   * - model_zero_uv
     - -54.12
     - -39.76
     - -54.77
   * - whole circuit at zero input, make dcsweep of commit 60358d2 (uV)
     - -5.2
     - -415.4
     - +75.5

From the figures as printed, and with each moved by half a digit, the
mean read 3.951 and 3.527 at tt, 3.080 and 3.026 at ss_cold and 4.408
and 4.682 at ff_hot, each within the printed scatter of the bench's own
figure (test_printed_block_figures_read_the_printed_transfer holds the
ff_hot case). Before the change the bench printed 3.935 at tt and 2.98 at
ss_cold from one start (commit 8a78c7d).

Mode changes
------------

``make modes`` runs benches/modes.sp, the whole-circuit harness at +0.1 of
full scale with its own piecewise-linear mode pins, through
benches/modes.toml at tt. The run passes through normal, zero, half scale,
normal, chopper bypass and normal again, 768 clocks each. Every pin moves
on the falling clk edge of clock 768 k + 4, four clocks from either
chopper edge and half a clock from the comparator's decision and the DAC
edges. clkch is high there, so chopbyp changes no chopper phase when it is
asserted or released. ``phasedchop.post modes`` reads each segment's last
256 clocks as its settled reading, and takes as its settling time the span
from the change to the end of the window after which every 256-clock
reading (windows ending every 16 clocks) stays within one step of it. A
segment that holds such readings for less than 256 clocks fails.

A copy of the deck with 384-clock segments, run once at tt with
``signoff sim`` (code of commit 4acbd6c, deck not kept), took 22.6 CPU-min
and set the segment length. After each change the readings followed the
fill of the sinc² window and were within one step 256 clocks after it. The
power-up segment read up to 8 steps off until clock 304, so the post
script failed it as too short.

``make modes`` on commit ca8541f took 39.1 CPU-min (user time of the
target, layout and extraction included) and 40.4 min of wall time. Its
post script failed on the half-scale segment. Its last reading was 449,890
uV, and readings up to three steps above it came as late as 640 clocks
after the change, so the readings stayed within one step only over the
last 112 clocks. The post script of commit c1be36f, run by hand on that
run's waveform with ``--tolerance 2 --last 512`` (two steps of the sinc²
reading over the last 512 clocks, whose step is 27 uV), read:

.. list-table::
   :header-rows: 1

   * - Segment
     - Reading (uV)
     - Settling (clocks)
     - Settling (us)
     - Settled spread (uV)
   * - normal, after the supply ramp
     - 89,731
     - 512
     - 166.7
     - 220
   * - zero
     - 0
     - 256
     - 83.3
     - 220
   * - half scale
     - 450,055
     - 256
     - 83.3
     - 330
   * - normal
     - 89,813
     - 320
     - 104.2
     - 330
   * - chopper bypassed
     - 89,813
     - 16
     - 5.2
     - 330
   * - normal
     - 89,786
     - 16
     - 5.2
     - 220

The power-up row counts from the first clock. The input through 1 kΩ
against R1 is 89,776 uV. At each of the three changes that move the level,
the reading crossed half way 127.0 to 127.1 clocks after the change,
against 127.5 for an ideal step at the first bit after it. The loop thus
follows a change within a clock, and the settling time is the fill of the
256-clock window plus the reading's own scatter of two to three steps.
Bypassing the chopper left the reading within its scatter at tt, so its
two changes settle at the first window.

Those runs used the harness whose guide ended 18.5 ns after CLK.
benches/modes.toml now judges each change within two steps of the
reading over the segment's last 512 clocks, the rule that the scatter
allows. ``make modes`` on commit 239aa33, with the corrected harness,
took 102 min of user CPU beside other simulations and read:

.. list-table::
   :header-rows: 1

   * - Segment
     - Reading (uV)
     - Settling (clocks)
     - Settling (us)
     - Settled spread (uV)
   * - normal, after the supply ramp
     - 89,758
     - 304
     - 99.0
     - 330
   * - zero
     - -27
     - 256
     - 83.3
     - 220
   * - half scale
     - 450,055
     - 256
     - 83.3
     - 330
   * - normal
     - 89,786
     - 256
     - 83.3
     - 330
   * - chopper bypassed
     - 89,758
     - 16
     - 5.2
     - 220
   * - normal
     - 89,786
     - 16
     - 5.2
     - 330

Every change that moves the level settles when the 256-clock window has
filled, and the power-up settles 304 clocks after the first clock in
normal mode. The zero bench's six readings open at clock 385, after it.
Its long window opens at clock 256, 48 clocks before it, so the
triangle's first 48 clocks, which carry 0.4 % of its weight, may fall
inside the power-up in zero mode, which was not timed.

OTA1 margins on the drawn core
------------------------------

With the core drawn, core_loop read 53.2 degrees at ss, 1.62 V, 125 C with
fast passives, and integ1_loop, which breaks both loops at the NMOS cascode
sources with integrator 1 loaded as in phasedchop, read 52.0 degrees
differential and 53.9 common mode there and 54.8 common mode at the same
crossing cold.
The extracted wiring at o1 (39 fF), at x1 (46 fF besides the Miller
capacitor's plate) and at the sense node cms (88 fF) does not follow the
MIM corner. It lowers the second pole, and with fast passives Rz falls
toward 1/gm2 and the Miller zero moves out. At cms it makes the sense
divider lag near the common-mode crossover. ota1_loop did not show it,
because it simulates the schematic OTA1 with a stand-in for the fold-node
wiring only, and core_loop ran at the sign-off corners alone.

The attempts were run with ``signoff sim`` on copies of the extracted
netlist of commit 261a624 and of the schematic, changed alike, through
scratch configurations under build/ that added the crossings and the
supply and temperature ends (17 corners). The figures are the worst over
those corners.

.. list-table::
   :header-rows: 1

   * - Change
     - core_loop
     - integ1_loop differential
     - integ1_loop common mode
   * - none
     - 53.2
     - 52.0
     - 53.9
   * - Miller capacitors 5 % larger in area
     - 55.5
     - 54.3
     - 55.4
   * - Miller capacitors 10 % larger in area
     - 57.7
     - 56.5
     - 57.0
   * - Rz 1.25 times as long
     - 40.4
     - 40.8
     - 56.6
   * - sense capacitors 7 um a side
     - 52.4
     - 51.2
     - 60.2
   * - second stage 1.5 times as wide
     - 52.8
     - 52.0
     - 57.2
   * - second stage 1.5 times, Rz 0.85 times as long
     - 60.8
     - 59.8
     - 55.5
   * - second stage 1.5 times, Rz 0.85 times, sense capacitors 7 um
     - 60.1
     - 59.1
     - 62.0

The larger Miller capacitors met 55 degrees but cut the crossover by 6 %,
and the chopper-edge charge loss rises as the gain-bandwidth falls. A
longer Rz put the zero below the crossover at ff with slow passives. The
kept change gives the second stage 33 uA a side (52.8/1 and 4.5/0.5), which
raises gm2 and the second pole, shortens Rz to 38 um (8.8 kΩ) so that the
zero does not come down with the larger gm2, and gives the sense
capacitors 7 um a side, so the sense divider leads at cms. It costs about
40 uW. On the drawn core as kept, integ1_loop reads at least 59.1 degrees
differential and 61.9 common mode and core_loop at least 60.1, over the
same 17 corners, with the crossover 8 % higher at tt. The offset run of 20
samples reads 74.6, 57.7 and 97.7 uV worst at tt, ss_cold and ff_hot on
the new extraction, whose flat mismatch draws differ from the old, and
the model bench's charge loss 0.0820, 0.0662 and 0.1085 % against 0.081,
0.063 and 0.116 % before (``signoff sim`` of commit c2d2acd).

``make crossings`` on commit c2d2acd (doc/crossings.rst) also ran ota1_loop
at every corner. Its schematic OTA1, with a stand-in for the fold-node
wiring only, reads 54.8 degrees differential at ff, 1.98 V, -40 C with slow
passives, where the drawn core reads 64.4 (core_loop) and 62.8
(integ1_loop). The same run read a half-scale density of 0.74878 at ss,
1.62 V, 125 C with fast passives, 3067 ones over 4096 clocks against the
own row's 3068 to 3076, where the crossing run before it had read 0.74701.
Both stand in the pending list.

Agreement read during the power-up ringing
------------------------------------------

The CI run of commit 415da08 failed the agreement row at ff_hot with
0.1026 %FS, where the run before the change to OTA1 had read 0.067. The
bench read one 256-cycle window that opened 48 clocks after the first
clock. Windows of that run ending every 4 clocks from clock 256 to 304 read
-49.98 to -49.51 %FS at -0.5 FS, a ringing of the loop as it leaves
saturation, so the figure depended on where the window ended. A copy of
the bench with 256 clocks of settling (``signoff sim`` at ff_hot, code of
commit 415da08 with the settling changed) read -49.866, 0.012 and 49.853 %FS
against the model's -49.846, -0.006 and 49.846, an error of 0.0195 %FS.
Its windows ending every 16 clocks from clock 384 to 512 stayed within
-49.90 and -49.87 %FS. The bench now settles 256 clocks, as the zero bench
does, and runs 512 clocks in place of 304. The CI run of commit 006545c
read 0.0041, 0.0325 and 0.0195 %FS at tt, ss_cold and ff_hot.
