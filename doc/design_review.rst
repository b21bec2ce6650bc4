.. ============================================================================
.. design_review.rst   review findings of the ratiosteer plan
.. ============================================================================

=========================
ratiosteer design review
=========================

1. Scope
========

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases by hand and
reported faults that they could show. The plan was then fixed. A second
reading of the plan added cases 11 and 12. The first build was then read as a
design review in the same way, which gave findings 13 to 17, and the revised
drive path was read once more, which gave findings 18 to 21 (section 3).
Nothing below eases a limit of the specification.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix and the test or run that covers it. "Not run yet" marks a check that
belongs to a later stage of the work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit draws W and L once per instance and shares them over m. A bit
       source built as one device with m = 2^k carries 2^k times that error,
       so the DNL at code 512 has a sigma near 1 LSB.
     - high
     - Sources are repeated kit instances of at most 4 units, 257 in all.
       Cascodes, switches and isolation devices keep m = 2^k.
     - ``dnl`` row over 16 seeds. ``tests/test_netlist.py`` checks the 257
       instances and their 1023 units.
   * - 2
     - When a switch turns off, its isolation cascode drains the floating
       node in weak inversion and leaves a microampere tail for tens of
       nanoseconds. In the low range nodes X and Y recharge slowly.
     - high
     - A bleed source on each switch node, gated by the source line so that
       it scales with the range, keeps every isolation cascode on.
     - ``settling`` row in both ranges and both directions at every corner.
   * - 3
     - The whole DAC is over a thousand PSP instances. A long ramp at the
       plan's estimate of seconds per cycle would pass the run limit and CI
       would take over an hour.
     - high
     - One cycle is timed and every bench length follows from it. Short
       benches stay within 12 cycles and the CI ramp within 40.
     - Seconds per cycle and CI wall time in the README.
   * - 4
     - A delay buffer on each switch phase leaves the rising phase set by the
       always-on PMOS, so only one phase is tuned and the delay-on ratio can
       sit near 1.
     - high
     - One delay buffer per bit on the data line, ahead of the phase split.
       Delayed transitions are always falling edges, which the NMOS sets.
     - ``glitch_delay`` row. The glitch benches print the switching time of
       every bit.
   * - 5
     - The 4R to R/8 weighting cannot match the lead of equal drivers, so one
       vctrl cancels only the net area and leaves lobes near 2 pV·s.
     - high
     - Drivers of bits 0 to 5 sized for a lead of D·2^-k.
     - ``glitch`` and ``glitch_delay`` rows, which print both lobes and the
       skew of every bit.
   * - 6
     - A signed net area cannot pass both glitch rows, and a latency read from
       the 0.4 mV carry step is unreadable.
     - high
     - The glitch figure is the magnitude of the net area, the delay ratio is
       one of magnitudes, and the latency comes from a full-scale step in the
       same record.
     - ``tests/test_measure_glitch.py`` and
       ``tests/test_measure_glitch_delay.py``: doublets, steps and pulses of
       each sign and order, garbled and missing inputs.
   * - 7
     - Model agreement taken on the delay-on glitch compares a cancelled
       residual, where 25% is a few picoseconds of timing.
     - high
     - Agreement is judged on the delay-off glitch at the major carry.
     - ``model_agreement`` row, taken on the delay-off carry at tt in CI.
   * - 8
     - The source gate line takes microseconds to settle. A bench that starts
       from a poor operating point reports a glitch on a moving bias.
     - medium
     - Every whole-DAC bench starts from a DC point and stops with an error
       when the source gate line drifts more than 20 µV over its window.
     - Drift check in every whole-DAC bench. The range-switch transient of
       the datasheet is not run yet.
   * - 9
     - No corner reaches the level shifter's worst case, slow NMOS with fast
       PMOS at vddd 1.08 V and vdda 3.6 V.
     - medium
     - The level shifter has weak pull-ups. The crossings run outside CI.
     - ``make crossings`` with the level-shifter and clock-path benches. The
       first shifter took 1.85 ns at ss with 3.6 V and 105 °C, and the
       resized one takes 1.20 ns at worst, within the plan's 1.5 ns.
   * - 10
     - Bits 6 to 8 against bit 9 give 0.18 pV·s per ps, and gate wiring across
       the array does not scale with weight.
     - medium
     - Drivers and gate nets of bits 7 to 9 are 2, 4 and 8 copies of bit 6's.
       Every data line of bits 6 to 9 carries eight driver inputs.
     - The glitch bench prints the skew of bits 6 to 8 against bit 9, and the
       own rows ``skew_bit6`` to ``skew_bit8`` bound it.
   * - 11
     - At the major carry bit 9 rises while bits 0 to 8 fall. The two edges
       use different devices in the latch, buffer and driver, so a 25 ps
       difference between them uses the whole glitch limit, and sizing can
       null it at one corner only.
     - high
     - First built with bit 9 complemented, so that every data line fell at
       the major carry. Finding 13 replaced that fix. Each switch now has a
       phase of its own from the latch, and the gate that turns a switch on
       falls in every bit on both edges, so bit 9 is no longer complemented.
     - The project's own rows ``skew_bit6``, ``skew_bit7`` and ``skew_bit8``
       hold bits 6 to 8 within 5 ps of bit 9 at every corner, from the
       glitch bench, which also prints the skew of bits 0 to 5.
   * - 12
     - The crossings were to run only the level shifter, driver and function
       benches. The function bench reads settled levels, so a skew that
       opens at slow NMOS with fast PMOS and fixed vctrl would pass it while
       the glitch misses its limit.
     - high
     - ``make crossings`` runs the glitch bench and every block's shortest
       bench at ss and sf with vddd 1.08 V and vdda 3.6 V at -40 and 105 °C,
       at ff with 1.08 V and 3.0 V at 105 °C, and with slow passives against
       fast transistors and the reverse.
     - ``make crossings``, with every result recorded in the crossings
       document. Every row that ran is met with the first drive path.

3. Review of the first build
============================

The first build, with every transistor row met on the schematic at all four
corners, was read in the same way: the leaf netlists, the two hand-written
levels, every bench and measurement, and the sign-off report with each run's
log. Findings 13 to 17 came from that reading. The repair of finding 13
changed the drive path, and its plan was read once more, which gave findings
18 to 21. The table below gives each with its failing case, severity, fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The drivers crossed high at the major carry. Two inverters in series
       made one gate a stage after the other, and every bit's gates crossed
       at 1.87 to 2.03 V at tt, where a switch whose source sits at 1.93 V
       conducts only below about 1.3 V. Both switches of every bit were off
       together, the source nodes of bits 5 and 9 rose by 0.6 V and each
       output alone carried lobes of +7.7 and -8.1 pV·s.
     - high
     - Each switch is driven from its own output of the re-timing latch
       through its own buffer and two inverters, the last one falling fast
       and rising weakly at first, so that the pair makes before it breaks
       on both edges. Bit 9 is no longer complemented.
     - The own row ``source_rise`` (0.2 V at 511 to 512 and 512 to 511,
       every corner) in CI on the extracted slice, 0.025 to 0.041 V. The glitch
       bench prints both lobes of each output alone.
   * - 14
     - Low-range settling had 0.54 ns of margin before layout, 4.46 ns at
       ss_hot. A wrong-way kick of about 330 LSB from the 3.3 V gate swing
       took its first 1.5 ns.
     - medium
     - The kick is cut at its cause in the drive path, not by slower edges.
     - The new drive path leaves a kick of 0.16 to 0.90 LSB at tt, ss_hot and ss_cold and 13 LSB in the low range at ff_cold LSB. The ``settling`` row
       in CI on the extracted slice, 2.44 to 4.63 ns. The 0.5 ns to spare after
       extraction is not reached in the low range at ss_hot, which stands in
       the pending list.
   * - 15
     - The glitch measure refused a carry step outside 0.5 to 1.5 LSB, while
       a die that meets the DNL limit steps by 0 to 2 LSB.
     - medium
     - Any carry step of the right sign below 2 LSB is accepted.
     - ``tests/test_measure_glitch.py``: carry steps of 0.1 and 1.9 LSB of
       both signs pass, a wrong sign, zero and 2.1 LSB fail. The
       ``glitch_mismatch`` row.
   * - 16
     - No timing row saw mismatch, while the lobes cancel to a small net area
       and a small stage has a delay spread of several picoseconds.
     - medium
     - The own row ``glitch_mismatch``: the major-carry glitch at tt, high
       range, delay on, over 4 fixed seeds, held to 5 pV·s.
     - That row in CI. Each sample's run prints its skews.
   * - 17
     - With vctrl fixed, bits 0 to 5 switch between about 100 ps early and
       140 ps late against bit 9 over the corners. Within the limit, this is
       the figure that extraction and the crossings move first.
     - low
     - None now. An on-chip servo for vctrl is the remedy, and the model
       takes each corner's skews.
     - The glitch bench prints the skew of bits 0 to 5 at every corner and
       in ``make crossings``, where bit 0 reached 380 ps at sf with 3.6 V
       and 105 °C and the net area stayed within 1.47 pV·s.
   * - 18
     - With triode switches behind equal cascodes, a pair that is on on both
       sides splits its current nearly evenly, so each edge carries half the
       transfer. A delay buffer that passes a rising edge, set by the
       always-on PMOS, would leave half the transfer untuned.
     - high
     - In the phase that turns off at the carry the resistor follows the
       buffer's first inverter, so both phases pass a falling edge that
       vctrl sets, with equal stage counts.
     - Glitch bench at tt on the extracted slice with vctrl at 1.8 V, 10%
       below its value, gave 1.29 pV·s against 0.00 pV·s at 2.0 V. At
       2.2 V the operating point did not converge with the shunt of
       1 Tohm, so that figure is missing (design notes).
   * - 19
     - Phases whose resistors passed different edges would part by about a
       third of D at sf with vdda 3.6 V, and bit 0's source node would rise
       by 0.1 to 0.2 V where no CI corner looks.
     - medium
     - The fix of finding 18 puts both phases on the same device and edge.
     - The ``source_rise`` row covers bit 0 at the CI corners, and
       ``make crossings`` runs it at sf and fs (not run yet with the new drive path).
   * - 20
     - A cross-coupled slave drives one output directly and the other a
       regeneration stage later. A slave that raises its rising output first
       makes the turn-off gate lead on both edges.
     - medium
     - The slave is clocked by NMOS devices and drives its falling output
       directly, as the re-timing latch of "A low-glitch binary-weighted DAC
       with delay compensation scheme", section 3.3, does.
     - The glitch bench prints the half-swing times of both latch outputs
       and each bit's crossing voltage at every corner. At tt on the
       extracted slice the falling output of every latch leads the rising
       one by 0.37 to 0.47 ns, and the gates cross at 0.02 to 0.06 V.
   * - 21
     - A slowly rising last stage lowers the crossing but ends every
       transfer late. Bit 9's off-going switch holds less than 0.5 LSB only
       once its gate passes about 1.35 V.
     - medium
     - The last inverter rises weakly only over its first volt or so and
       strongly above it.
     - The settling bench prints the time that bit 9's off-going gate
       passes 1.35 V beside the settling time and the kick, 146 to 152 ps at tt in CI.

4. Review of the drawn slice
============================

The second build, with the drive path that makes before it breaks and the
slice drawn and extracted, was read in the same way, and the glitch deck's
operating point was solved again with its lines in another order. Findings
22 to 26 came from that reading. The repairs of findings 22 and 23 changed
the plan, which was read once more and gave findings 27 to 31. The table
below gives the findings that the release repairs or records, findings 27 to
29 being those of the reduced gate swing, which stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 22
     - The whole DAC found its DC point only in the committed order of each
       deck's lines. With four source lines of the glitch deck moved above
       the stimulus, gmin and source stepping failed at tt. The second
       mismatch sample, 7 of 27 crossings and the glitch at vctrl 2.2 V
       stopped at the operating point in the same way.
     - high
     - Every node of the project's own cells has a weak path of at least
       1 nS at -40 °C, and every re-timing flip-flop is reset by rst_n
       through two PMOS on its master and slave, so that the DC point has
       one solution with rst_n low at time zero. The decks set no nodeset.
     - ``make op-check`` solves the operating point alone of every whole-DAC
       deck over corners, crossings, words, line orders and mismatch
       samples. It gave 168 cases and no failure on commit 4372556, each by
       dynamic gmin (ratiosteer crossings, section 8.3).
   * - 23
     - Each output alone dips by 27 to 44 mV at the major carry, 13 to 18
       pV·s a lobe, since every switch gate swings 3.3 V and the turn-on gate
       leads by about 0.4 ns.
     - medium
     - Open. The reduced gate swing on replica rails of finding 28.
     - The glitch bench prints both lobes of each output alone at every
       corner.
   * - 24
     - CI took 26 of its 30 minutes before the model and logic benches were
       added, and 36 minutes with them.
     - medium
     - The glitch-delay deck takes both carries in one transient, the
       model bench takes its four moves in one deck, and the two
       configurations run side by side, each asking for one and a half
       times the machine's cores.
     - CI wall time printed by ``.ci/run``, 24 minutes on a clean clone at
       commit e13789f.
   * - 25
     - Power rose to 16.81 mW at tt against 18 mW, and no corner but tt was
       measured.
     - low
     - The weak paths and the reset carry no current at DC. Power is given
       at every corner. The power bench's window was then found to take in
       the first toggling period, which holds only part of the switching,
       and now spans four whole periods of steady toggling, which gave
       18.24 mW. The spare drivers of bits 6 to 8 then lost the 17 spare
       switch pairs that they drove in each phase, with every skew of the
       carry within 0.06 ps at tt.
     - ``power`` row at tt in CI. The power bench gives 16.95, 14.41, 14.36
       and 19.95 mW at tt, ss_hot, ss_cold and ff_cold from ``signoff sim``
       (ratiosteer design notes, sections 2.58 and 2.59).
   * - 26
     - The net glitch at tt is a balance of bits 0 and 1 switching late
       against bits 2 to 4 switching early.
     - low
     - None. The model takes each bit's skew at each corner.
     - Skews printed at every corner and the model's agreement row.
   * - 30
     - The flip-flops' slave and keeper stack nodes are held only by starved
       pass devices in the start state, the same class of node as the
       driver's pull-up middle node.
     - medium
     - A 0.15/1 um device on each stack node, gated as the complement of the
       device that ties the node to the other rail, 21 to 78 uS at -40 °C.
     - ``make op-check`` solves the operating point alone of every whole-DAC
       deck over corners, crossings, words, line orders and mismatch
       samples. It gave 168 cases and no failure on commit 4372556, each by
       dynamic gmin (ratiosteer crossings, section 8.3).
   * - 31
     - A keeper on a driver node sourced from vdda would feed a reduced top
       rail.
     - medium
     - The weak path on the pull-up middle node takes its source from the
       driver's own supply pin.
     - The driver's netlist, and the power row at tt.

5. Checked and sound
====================

The reviewers found these parts sound: the look-ahead and its dly_en window,
the master's setup and hold at 45% and 55% duty, the headroom at 3.0 V, HV
ratings at 3.6 V, the power estimate, the range-ratio spread, the unit
output impedance and the array area.
