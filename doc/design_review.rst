Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
who were given only the requirements and the plan. Each fault below comes
with the case that shows it. A second reading of the plan added R1 to R4.
Where the covering test belongs to a part that is not built yet, the table
says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The ideal single-bit loop with NTF (1 - z\ :sup:`-1`)\ :sup:`2` gives
       70.5 to 71 dB SQNR at -3 dBFS, short of the 72 dB SNDR row with no
       circuit error at all.
     - serious
     - A resonator from X2 to the first summing node places the NTF zeros
       at 11.5 kHz (72.7 dB ideal). The feedforward sum also raises the
       in-band weight of X2 through Rf2.
     - Row ``sndr`` from the model bench at each corner. In
       tests/test_model.py the error model's ideal loop agrees within
       1 dB with a discrete-time loop of the same NTF (the
       impulse-invariant transform of the loop filter) through the same
       estimator, averaged over eight tone phases, without the resonator
       and with it. Both loops read about 76 and 78 dB, not 71 and
       72.7 dB, so the case for the review's figures is a listed xfail.
   * - DR2
     - With OTA1 at 2 MHz GBW the first integrator adds about 0.2 T of
       loop delay, the virtual-ground swing compresses the input pair and
       stage 1 slews on every DAC step.
     - serious
     - OTA1 GBW of at least 10 MHz at ss_cold, stage 1 at 15 uA a side,
       slew rate of at least 10 V/us, C1 doubled, and τc cut to 4 ns.
     - ``ota1_loop`` (phase margin with the τc pole in the loop) and the
       own row ``ota1_gbw`` at every corner.
   * - DR3
     - With the output chopper at the NMOS cascode sources alone, the
       stage-1 PMOS loads stay unchopped and their mismatch reaches the
       input as 60 to 440 uV sigma.
     - serious
     - The output chopper is split into CH2n (pair drains to NMOS cascode
       sources) and CH2p (PMOS cascode sources). Only the cascodes and
       stage 2 remain unchopped.
     - ``offset`` with 20 samples at every corner, and the goal
       ``chopper_suppression``.
   * - DR4
     - At 1.62 V, hot and cold, X2 swings ±0.63 V single-ended and leaves
       the folded cascode's range.
     - serious
     - k1 = 0.25 and k2 = 0.35 (C1 = 3.26 pF, C2 = 2.33 pF).
     - ``stability`` row ``stable_headroom`` at -40 and 125 C.
   * - DR5
     - τc includes the cascode 1/gm and the switch resistance, so the
       demodulator delay was only 0.35 to 0.48 τc, and a delay from
       passives alone cannot follow a transistor's 1/gm.
     - serious
     - Rs dominates τc. The plan gave the delay cell a current from a
       resistor in series with a diode-connected cascode replica. The cell
       as built is a resistor-starved driver into a load of about a third
       MIM and the rest gate capacitance, in about the mix of the drawn
       fold nodes. It has no cascode replica, and the row is met at the
       three corners and the six crossings on the drawn core without it.
     - Own row ``delay_ratio`` (0.8 ± 0.08) at every corner.
   * - DR6
     - The SR latch driving the DAC moves each DAC edge with the
       comparator input, costing 5 to 13 dB of SQNR at ss_cold.
     - serious
     - A retiming flip-flop clocked 15 ns after CLK drives the DAC and
       DOUT.
     - Own row ``dac_edge_spread`` on the ``edge`` bench, inputs from
       10 uV to 100 mV. A 10 uV decision at ss_cold is not resolved when
       the retimer clocks, and the bench counts the cycles that give no
       edge.
   * - DR7
     - At each chopper edge the shaping RC and the delayed demodulator
       drop about 1.4 τc of stage-1 transconductance, which folds shaped
       noise into the band.
     - serious
     - Loss held small by the 4 ns τc, the 3.2 ns delay and the small
       virtual-ground error. The error model carries an edge-loss term.
     - The model bench takes the edge loss at each corner from the
       extracted core's input-pair capacitance and OTA1's GBW, and the
       model applies it at every chopper edge (tests/test_model.py checks
       that 0.15 % costs more than 1 dB). R4 adds a bound on the
       transistors.
   * - DR8
     - The sinc²-weighted mean over 256 cycles has a step of 110 uV, above
       the 100 uV offset limit, and near zero the reading depends on the
       idle pattern.
     - serious
     - None within the specification. The zero-mode row is a confirmation
       only, and row 1 resolves the offset.
     - ``zero`` row, and the pytest cases on the reading's step. A
       first-order idle tone at -0.013 of full scale reads 4.5 steps off
       and is kept as a listed miss.
   * - DR9
     - Mismatch of 2 kΩ DAC switches gives 30 to 45 uV sigma, and R1
       against RDAC mismatch at minimum width with a ±50 mV input CM gives
       86 uV sigma.
     - serious
     - DAC on-resistance of at most 300 Ω at ss_cold. R1 stays 1.41 um
       wide, which by the kit's matching coefficient gives about 29 uV
       sigma at a 50 mV input CM offset (computed, not simulated), above
       the plan's 20 uV.
     - Own row ``dac_offset`` over 20 samples. A whole-circuit zero-mode
       Monte Carlo run is a make target outside CI.
   * - R1
     - The loop holds the comparator's mean input at its offset, which
       puts a DC level on X2 that the resonator carries to the summing
       node. A 15 mV comparator offset gave 160 uV at the input, and the
       resonator needed 63 MΩ rather than 150 MΩ for an 11.5 kHz zero.
     - serious
     - The resonator is 63 MΩ. Its T network returns its legs to a
       0.45 V tap, so no common-mode current from X2 reaches X. The
       comparator and OTA2 offsets are each held to 3 mV, which with the
       DC weights of the sum (0.44 for X1, 0.56 for X2) refers to at most
       49 uV when both sit at their limits.
     - Own rows ``comparator_offset`` and ``ota2_offset`` over 20 samples
       at every corner.
   * - R2
     - RC spread at ss_cold and ff_hot moves the loop coefficients and the
       resonator zero, and the SNDR budget had no term for it.
     - serious
     - The ideal loop is run at RC scaled by 1/1.2, 1 and 1.2 while the
       sum is chosen. With X1 weighted 0.36 pF against 0.45 pF for X2 and
       flat DC paths, ``make loop`` reads 76.3, 77.7 and 78.3 dB SQNR at
       -3 dBFS (fast, typical and slow RC). Fast RC is the worst case,
       not slow RC.
     - The model bench measures R1 and C1 as drawn at each corner and
       scales every RC of the model's loop by their product (0.81 at
       ff_hot, 1.23 at ss_cold), so row ``sndr`` carries the spread.
   * - R3
     - An offset bench with only the 1 kΩ source at the input refers
       chopper charge to the input 400 times too weakly.
     - serious
     - The offset bench has 1 kΩ plus the real 400 kΩ R1 in each leg,
       400 kΩ feedback and summing nodes at 0.45 V, and refers the offset
       to the source.
     - ``offset`` row.
   * - R4
     - A chopper-edge charge loss of 0.15 % alone lowers SNDR to 71.5 dB.
     - serious
     - The loss is bounded at 0.05 %, which sets OTA1's least GBW and
       largest input capacitance. The bound is missed at tt and ff_hot
       (0.090 and 0.135 %), and a pair small enough to meet it raises
       the offset of row 1 (design notes).
     - Own row ``charge_loss`` on ``ota1_loop`` at every corner, pending.
       The model bench takes Cin and the GBW from the same corner's block
       runs and the model applies the loss at each chopper edge. With it,
       row ``sndr`` reads 75.5, 75.7 and 73.2 dB at tt, ss_cold and
       ff_hot (CI run of commit e92ea31) with the loss that the bench
       measures (0.030 to 0.074 %).

Review of the first landing
---------------------------

The landed netlists and results were read again, and the runs named below
were made. Each row gives the failing case and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Row 1 at ss_cold read 157 uV worst of 20 with clockgen driving the
       choppers.
     - serious
     - A 5 kΩ series resistor ahead of CH1 in each leg, for R·Cin near
       τc/10 (119 uV). A delay sweep showed the residual independent of
       the demodulator delay, and the m2 to m2b skew, now printed per
       sample, does not follow it. The residual matched the mean of the
       two static chopper states, and CH2n and CH2p on-resistance
       mismatch dominated it, so those switches are four times wider.
     - ``offset`` at three corners over 20 samples. The schematic read
       59.8, 54.5 and 66.1 uV worst. The drawn core reads 86.9, 74.5 and
       119.2 uV with the summing nodes at 0.45 V, so the row stays open
       at ff_hot (design notes).
   * - L2
     - ``stable_headroom`` at ss_cold and 125 C read 0.137 V inside the
       recovery from the supply ramp.
     - moderate
     - The stability bench waits 64 cycles after the ramp and judges the
       next 300. It prints the recovery time (the last rise of the
       margin through 0.2 V) and the common-mode error of both
       integrators.
     - ``stable`` and ``stable_headroom`` at -40 and 125 C at every
       corner. Worst headroom 0.21 V (ff_hot, -40 C), recovery 10.5
       to 15.7 us against a window that starts 21.8 us after the ramp,
       common-mode error of X1 at most 81 mV and of X2 at most 40 mV
       (CI run of commit d1b07b1).
   * - L3
     - The zero-mode row reads one step (110 uV) at tt.
     - moderate
     - None within the specification (DR8). The reading is printed at
       the window ends 266, 282, 298, 314 and 330. In the CI run of
       commit d1b07b1 it read -549, -440, -220 and 0 uV as the loop
       settled, then 110 uV at the last window.
     - ``zero`` row, pending.
   * - L4
     - CI on a 2-core machine with the extracted core, the model's
       agreement runs and the counter flow still to come, against a
       120-minute limit.
     - serious
     - The drawn core's parallel fingers are merged, KLU solves the
       whole-circuit runs, the retimer clock falls with CLK, and a
       timestep guide on its rising edge lets the whole-circuit benches
       run at trtol = 3 (design notes). The offset bench holds the
       sampling clock low. The README records the CPU time of each bench.
     - The clean-clone CI runs of commits d1b07b1 and 58e038e took 182.2
       and 246.7 CPU-min with the agreement bench, the model and the
       counter flow. The run of commit 11a68ab, alone on the machine,
       took 79.5 CPU-min (15.6 min on 8 cores), under the 150 CPU-min
       aim, and one of commit 3552ab7 with other simulations beside it
       took 160.2 CPU-min.

Review of the model landing
---------------------------

The loop itself was read again with the error model and the whole
circuit on transistors, and the plan was revised to drop the resonator.
Each row gives the failing case and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The resonator closed a DC loop of gain a2·Rres/R1 (about 87)
       around both integrators, so the loop had a dead zone: the model
       read 0 to 60 uV as 0.1 to 17.2 uV, and the whole circuit at
       ff_hot read every window as exactly 0 for inputs up to 200 uV.
       DR1, which brought it in, rested on a wrong figure (the plain
       loop reads 76.4 dB ideal, not 71).
     - serious
     - Resonator and its 0.45 V cmref tap removed from the circuit, the
       ideal loop and the error model.
     - tests/test_model.py: a loop with a 63 MΩ resonator (built in the
       test) reads 10 uV under 2 uV, and the plain loop reads it within
       0.5 uV. Main and stability on transistors at every corner
       (design notes, "Resonator removed"). DR1's listed xfail is
       unchanged.
   * - M2
     - Row ``sndr`` without the resonator: 73.3 dB ideal at the ff_hot
       RC, and one noisy record scatters by 1.5 dB.
     - serious
     - C1 and C2 raised 20 %, then C1 raised to 9.78 pF (2.5 times),
       which a single-bit loop does not see but which cuts the
       chopper-edge loss (M5). SNDR is the mean noise power over 32
       records. OTA1's gm was not doubled, because the drawn core was
       kept.
     - Row ``sndr``: 75.13, 74.54 and 74.44 dB at tt, ss_cold and
       ff_hot (CI run of commit 3552ab7). Sets of 32 records read
       within 0.26 dB of each other (design notes, "Steady SNDR").
   * - M3
     - The model bench left the comparator offset and dead zone, the
       DAC levels, the loop delay and the chopper residual ideal.
     - serious
     - Each is simulated at the run's corner without a mismatch draw and
       printed, with the input path's gain against the DAC, the absolute
       DAC delay after CLK, and the edge loss from a transient.
     - Model bench at every corner, and the model's tests with a
       comparator offset of ±3 mV and a dead zone.
   * - M4
     - The DAC's rise-minus-fall skew (11 to 24 ps) shifts the reading
       by VREF·skew·t/T, 47 uV at zero for 24 ps.
     - serious
     - The retimer's slave nodes are both written from the master
       through their own buffer chains, so q and qb switch together.
     - Own row ``dac_skew`` (at most 3 ps, 20 samples, three corners):
       worst 1.81, 3.82 and 1.95 ps, so two ss_cold samples stay open.
       The model takes the nominal skew.
   * - M5
     - The charge lost at each chopper edge follows the bit, because the
       bit pattern near zero locks to the chopper edges. A transient of
       integrator 1 measured 0.25 % at tt with C1 at 3.91 pF, three times
       the row's formula, because the formula took OTA1's unity
       crossing in place of its one-pole gain-bandwidth.
     - serious
     - C1 at 9.78 pF cuts the loss as 1/C1 to 0.081, 0.063 and 0.116 %
       (CI run of commit 3552ab7).
       A circuit whose lost charge does not follow the bit was not found
       (design notes).
     - Own row ``charge_loss`` on the transient figure, and the model
       rows of M6 and M7, all open in the pending list.
   * - M6
     - The rows judged the core's offset, while the whole circuit read
       -82 uV in zero mode and -179 uV at zero input at tt, with readings
       still moving.
     - serious
     - Model row ``model_offset`` (zero-input reading with every block
       error, no noise, 16384 clocks), ``make dcsweep`` on transistors
       over 2048 clocks after 256 of settling, and the zero bench's mean
       of six readings.
     - Rows ``model_offset`` (54.2, 34.1 and 60.4 uV) and
       ``offset_zero_mode`` (73.2 uV), CI run of commit 3552ab7. The
       sweep read small inputs within 20 uV at tt, about +60 uV off at
       ff_hot and -220 to -415 uV off at ss_cold, which stays open
       (``whole_offset_ss_cold``).
   * - M7
     - A DC-transfer check over ±0.9 FS at 2 uV + 0.01 % over 2048
       cycles can neither be met nor tested.
     - serious
     - Model row ``model_transfer``: inputs of ±10 to ±300 uV and
       ±0.5 FS less the zero-input reading, against the budgeted skew and
       charge-loss terms + 2 uV + 0.01 % of the input, over 16384 clocks
       without noise.
     - Row ``model_transfer``, open in the pending list while the edge
       loss is over its budget.
   * - M8
     - One zero-mode reading passes or fails on where its window ends.
     - serious
     - The zero bench reads the mean of six readings whose windows end
       128 clocks apart (scatter 12.7 uV rms in the model).
     - Row ``offset_zero_mode``; tests/test_post.py.
   * - M9
     - The ladder tap, its gate and St add about 2 kΩ to R1t, so half
       scale counts about 3066 ones against the tight window 3072 ± 4.
     - moderate
     - R1t 2.7 kΩ shorter.
     - Own row ``halfscale_count`` at every corner.
   * - M10
     - The datasheet's spectrum was the ideal loop's, and it had no
       SNDR-against-level or DC-transfer curve.
     - moderate
     - ``make plots`` draws the spectrum, SNDR against level and the DC
       transfer from the model at the corner of lowest SNDR, with the
       sweep's transistor points.
     - tests/test_plots.py; the datasheet names each curve's run.
   * - M11
     - Row 1's worst draw is one sample at every corner.
     - moderate
     - Attribution by threshold steps: one NMOS cascode of the drawn
       core (xmcn, -2.5 sigma in sample 13) sets it. The core was kept
       as drawn.
     - Design notes, "Offset attribution"; row ``offset`` stays open at
       ff_hot.
   * - M12
     - signoff's table says "on the schematic" for every figure of a
       kind models configuration, also where the extracted core was
       simulated.
     - minor, tool
     - The README and the datasheet name the source of each figure.
     - The Source column of the README's and the datasheet's tables.
   * - M13
     - ngspice wrote two rows with the same time in a 2600-cycle run,
       and the readout rejected the waveform.
     - moderate
     - Equal times are accepted, time that runs backwards is still
       rejected, and the zero bench writes 15 digits of time.
     - tests/test_readout.py.

Review of the DC-exact landing
------------------------------

The DC-exact loop was read again with whole-circuit runs of 1280 clocks
whose summing-node charge was split into the DAC, virtual-ground and core
terms, and the plan was revised a third time. Rows that belong to the
rework of OTA1's first stage are open, with the part that covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The harness's timestep guide ended 18.5 ns after CLK, so at ss_cold
       a falling decision that was still resolving was stepped across in
       nanoseconds, 1 to 2 % of the falling DAC edges landed 7 to 33 ns
       late, and the whole circuit read zero as -343 to -680 uV.
     - serious
     - A breakpoint every 1 ns from each rising CLK edge to 175 ns after
       it, 12 ns past the falling edge. The harness keeps trtol = 3, and
       a reference at reltol = 1e-4 was run at every corner.
     - Design notes, "Timestep guide over every latch", "Numerical
       floor" and "Guide past the falling clock edge": the floor is 3.5,
       6.7 and 8.2 uV at tt, ss_cold and ff_hot, and every DAC edge of the
       seven ss_cold sweep runs lands 16.055 to 16.065 ns after CLK.
       tests/test_decks.py checks the guide's spacing and window.
       ``whole_offset_ss_cold`` was removed. The guide to 60 ns first
       used here left single ss_cold DAC edges late, up to the falling
       CLK edge, and took a different ff_hot pattern from the reference.
   * - N2
     - The model's DC-transfer figure moved from 4.30 to 6.08 when its
       inputs were rounded, and its zero reading was not set beside the
       transistors'.
     - moderate
     - Each DC figure of the model is the mean over 16 fixed starts, with
       the scatter printed. The model's signed zero reading is printed
       (model_zero_uv).
     - tests/test_model.py (rounded ff_hot figures within the scatter);
       design notes, "Model beside the transistors".
   * - N3
     - The chopper-edge loss (0.063 to 0.116 %) is the largest
       whole-modulator offset term with no mismatch.
     - serious
     - Open: OTA1's first stage is reworked so that the pair's Cin is
       small and the fold node's resistance high.
     - Own row ``charge_loss``, pending.
   * - N4
     - No CI row read the whole modulator off tt, and nothing named the
       source of a whole-circuit offset.
     - serious
     - The zero bench runs at every corner with the own row
       ``zero_long_offset`` at ss_cold and ff_hot, and the zero bench and
       the sweep print the charge balance.
     - Rows ``offset_zero_mode`` and ``zero_long_offset``;
       tests/test_balance.py; ``make dcsweep`` (design notes, "DC sweep
       on the corrected harness").
   * - N5
     - Row 1 misses at ff_hot (111.8 uV, sample 13).
     - serious
     - Open: the stage-1 rework of N3, with the attributed cascode
       matched like the pair.
     - Row ``offset``, pending.
   * - N6
     - The notes blamed the ss_cold offset on a hanging comparator, and
       the edge deck could not tell a late edge from a numerical one.
     - moderate
     - The notes were corrected. The edge and comparator decks were run
       with a 10 ps step limit at ss_cold.
     - Design notes, "Comparator metastability": the same five still
       cycles, a spread of 15 ps against 69 ps, and a resolve time
       within 1 ps.
   * - N7
     - No run changed modes, and the datasheet gave no settling time after
       a change.
     - moderate
     - ``make modes`` runs normal, zero, half scale, normal, chopper
       bypass and normal again at tt.
     - Design notes, "Mode changes"; the datasheet's test modes.
   * - N8
     - The model bench held its decks as Python strings.
     - minor
     - Plain decks in benches/ (model_*.sp) that the bench fills.
     - tests/test_model.py checks that no deck text is left in the bench.
   * - N9
     - A later DAC edge costs SNDR at ff_hot (72.55 dB at 0.12 T).
     - minor
     - The quantizer's timing was not changed. The model bench reads the
       DAC delay after CLK at each corner.
     - Row ``sndr``.
   * - N10
     - A smaller Cin with the same series resistor moves the spike's null
       from 0.80 to 0.71 τc.
     - serious
     - Open: the series input resistor scales with 1/Cin in the stage-1
       rework.
     - Row ``delay_ratio`` and row ``offset`` on the new core.
   * - N11
     - The offset budget did not describe the circuit.
     - serious
     - Open: the budget is rebuilt per corner from the offset attribution
       in the stage-1 rework, aiming row 1 at 72 uV worst of 20.
     - Row ``offset``, pending.
   * - N12
     - The zero bench's figure was set by start-up and by the reading's
       110 uV step.
     - moderate
     - The zero bench runs 1280 clocks, its windows open after 256 clocks
       of settling, and it prints the sinc² reading of the last 1024
       clocks (a step of 6.9 uV) with its charge balance.
     - Rows ``offset_zero_mode`` and ``zero_long_offset``.
   * - N13
     - OTA1's loops on the drawn core read 52.0 to 53.9 degrees at ss,
       1.62 V, 125 C with fast passives.
     - moderate
     - Second stage at 33 uA a side, Rz of 8.8 kΩ, sense capacitors
       7 um a side.
     - Rows ``core_loaded_pm`` and ``core_cmfb_pm``, and ``make crossings``.
   * - N14
     - The documents held row 1 met on one set of 20 samples, and gave the
       schematic's OTA1 margins as the crossings'.
     - minor
     - They name the other sample sets and the drawn core's margins.
     - ``offset_sample_sets`` in the pending list, and doc/crossings.rst.
