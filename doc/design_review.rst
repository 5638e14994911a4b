=====================================
fagusdelta design review of the plan
=====================================

The plan was checked before any transistor-level work by reading it against the
specification and by hand calculation from the SKY130 model cards. One ideal first-order
loop was simulated in Python to settle the SNDR figure. Seven faults were found (R1 to
R7), and the architecture carries each fix. A second reading of the plan found two more
(R8, R9). The first transistor cut was then read cell by cell and simulated one corner at
a time, which found six faults (F1 to F6), and a reading of their repairs found three
more (R10 to R12). A review of the corners, the drawn core and the model, with the whole
modulator run at the crossings of the operating range, found seven more (C1 to C7). A
review of the operating-range landing, with single benches timed and profiled and a long
transistor record compared with the model, found seven more (S1 to S7).

1 Findings
==========

The findings, their fixes and the test or run that covers each are listed in the table
below. Every covering test and run exists except for S4 and S7, whose fixes come with the
comparator's rebuild and drawing; a figure that still misses its limit, and a block not
yet built as the specification names it, stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 30 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - sndr_slow and sndr_fast at every corner: the SNDR budget took the 0 dBFS figure
       of 6.02N + 1.76 dB (59.8 dB) for a -6 dBFS tone, leaving 50.1 dB against 50 dB.
     - high
     - Budget from about 55 dB, the lowest of four seeded records of an ideal loop;
       CDS is mandatory; the model prints the lowest SNDR of four records.
     - Known-answer test of the SNDR code (a sine in white noise of known in-band power),
       the ideal loop through the model's code (lowest of four records between 53 dB and
       61 dB), and the sndr rows (``tests/test_model.py``, ``model`` bench, built).
   * - R2
     - vinv_startup_fast at slow_cold: about 50 fC of sampling charge each cycle kicks a
       weakly driven Vinv node by 25 mV, and it never settles within 1 mV.
     - high
     - Replica legs switched by speed, a hold capacitor sized against the sampling
       charge, and 2.5 uA budgeted in fast mode.
     - ``vinv_startup`` bench with the whole modulator attached and the clock running,
       judged at the end of each p1, both modes, every corner (built).
   * - R3
     - density_fast and settling_fast at slow_cold: Vtn + abs(Vtp) exceeds 0.8 V, so a
       minimum transmission gate near mid-supply leaves CS 5 to 30 mV short.
     - medium
     - Each switch sized for its node voltage and load at slow_cold; input switch W/L of
       100 or more per half; the switches at vinv nodes were later given a boosted
       clock (F3).
     - ``integrator_step`` bench at 0.45 V and 0.50 V with the bottom plate coming from
       either rail, every corner (built); ``density_fast`` at every corner (built).
   * - R4
     - amp_gain_slow and amp_gain_fast at fast_hot: the legs sit in moderate inversion
       there and a leg sized at slow_cold gives about 23 dB.
     - medium
     - L chosen from the fast_hot gain at the edges of the output range; about 30 dB
       at typical; crowbar current printed at every corner.
     - ``amp`` bench at every corner (built); the ff, 70 C, 0.8 V crossing outside
       CI (``make crossings``).
   * - R5
     - function_corners and model_agreement at fast_hot with dc_input 0.8: a swing
       centred on Vinv leaves the pfet in triode at the top of the range.
     - medium
     - Comparator threshold at VDD/2 through an auto-zeroed preamplifier, so the swing
       is VDD/2 +- 0.2 V at every corner.
     - ``amp`` bench gain at VDD/2 +- 0.2 V (built); ``agreement`` at dc_input +-0.8,
       transistors and model (built).
   * - R6
     - loop_margin_fast at typical and fast_hot: switch poles inside the loop fall on
       the amplifier's own pole as gm grows 300 times over the corners.
     - medium
     - No switch in series with CF; one switch in each phase's loop; the switch at the
       amplifier gate sized for 60 degrees at slow_cold.
     - ``loop`` bench, both phases, both modes, every corner (built).
   * - R7
     - The CI budget of 30 minutes was missed at realistic run times.
     - medium
     - Time the first whole-circuit runs, save only measured nodes, keep
       characterisation short.
     - CPU times recorded in ``doc/design_notes.rst`` and the wall time of ``.ci/run``.
   * - R8
     - sndr_slow and sndr_fast: the second harmonic of the test tone falls on the band
       edge (bin 256 of 2^16), and a distortion sum that stops below it counts a
       quarter of its power.
     - high
     - The distortion sum runs through the harmonic's whole main lobe, to bin 260.
     - Known-answer test of the SNDR code with a second harmonic of known size at the
       band edge, which a sum that stops at bin 255 fails
       (``tests/test_model.py::test_sndr_counts_the_whole_second_harmonic_at_the_band_edge``,
       built); the model bench sums to bin 260.
   * - R9
     - The first word after rst_n is strobed valid with half its value, because the
       sinc² filter has seen only half of its 255-bit response.
     - high
     - valid stays low after reset and after a change of speed until the filter holds a
       full history.
     - Decimator bench (``tb/run_decimator.py``, built): the reset cases check that
       the first strobed word for a constant input of ones is 16384, and a change of
       speed holds valid low for a full history again. The planted fault
       ``tests/faults/decimator_valid_early.patch`` (the half-history word strobed,
       8256) makes the bench report failures.
   * - F1
     - function_typical: the comparator's decision raced its own delay lines, and a
       55 mV overdrive was decided the wrong way at one time step and not at another.
     - high
     - A regenerative latch released on the fall of p2 after the auto-zeroed
       preamplifier, and a hold that takes the result in p1 only; every timing margin at
       least 19 times the edge-to-edge spread at slow_cold.
     - Decision check in every whole-circuit run (R12, built); ``comparator`` bench at
       every corner and crossing (built). Met: function_typical
       0.0055, and no wrong or unheld bit in any sign-off run.
   * - F2
     - settling_slow and settling_fast at slow_cold: one leg's gm gave a time constant
       near 5 us against 25 us half periods.
     - high
     - Legs at L 0.8 um and 1.5 times the W/L (R10).
     - ``integrator_step`` prints the p2 residual and the output's movement in p1 beside
       the step error; ``loop`` prints the crossover (built). Met: 0.51 % and 0.36 %
       worst.
   * - F3
     - settling_fast at slow_cold: the switches at Vinv nodes (near 0.4 V) were below
       threshold, and the top plate ended p1 2.6 mV from vinv.
     - high
     - Minimum nfet switches driven by a boosted clock made from vdd inside the
       integrator (R11).
     - ``integrator_step`` prints the top-plate error at the end of p1 (built). Met:
       0.004 mV at slow_cold in fast mode.
   * - F4
     - vinv_startup_fast at slow_cold: Vinv alternated by 1.4 mV with the bitstream.
     - medium
     - Replica legs follow the new amplifier legs; the 1 pF hold stays, from the
       measured kick and recovery.
     - ``vinv_startup`` at every corner in both modes (built). Met: 2 cycles.
   * - F5
     - loop_margin_slow and loop_margin_fast: the loop bench measured a copy of the
       integrator network, not the cell.
     - medium
     - The network is its own subcircuit in the integrator's file, and the loop bench
       cuts the loop between it and the amplifier.
     - ``loop`` bench (built). Met: 74.5 degrees worst.
   * - F6
     - CI time: each 288-cycle run takes 5 to 16 minutes, and .ci/run took 39 to 79
       minutes on two machines.
     - high
     - The largest step is chosen against a run four times finer by the density and by
       the integrator output at the decision edges.
     - ``make stepcheck`` (built, run outside CI; on the extracted core the same
       density and edges within 0.29 mV) and the recorded wall time of ``.ci/run``
       (``doc/design_notes.rst`` 11). Open: .ci/run took 71 minutes and 487 CPU minutes
       with the drawn core, the model and the decimator, over the 40-minute aim.
   * - R10
     - settling at slow_cold: widening the legs cannot reach the time constant, because
       all sixteen gates load the input in both modes, and a larger CH makes it worse.
     - high
     - Shorter L for gm per unit of gate capacitance; CH = CT kept at 400 fF; gain
       rechecked at fast_hot and at the fs crossing.
     - ``integrator_step`` and ``loop`` at slow_cold; ``amp`` at fast_hot and at the
       crossings (built). Met at the three corners; the fs crossing is open
       (listed).
   * - R11
     - density rows: a bootstrapped switch at the summing node takes its gate charge out
       of CF every cycle, about 33 mV of input offset.
     - high
     - A boosted clock whose charge comes from vdd, not a bootstrapped switch.
     - The integrator's input-referred offset printed by ``integrator_step``; the density
       rows (built). Met: offset 10.0 mV or less, density 0.0039 or less.
   * - R12
     - F1's check: identical bitstreams at two steps is no test of a comparator, since a
       correct loop at mid-scale can slip one pair apart.
     - medium
     - Every whole-circuit run fails any bit against an overdrive above 5 mV, and any bit
       that changes before the DAC has used it.
     - ``modulator`` and ``agreement`` measures with known-answer tests, including a
       planted wrong decision (built). Met.
   * - C1
     - model_agreement at every corner: the integrator was characterised in a closed-loop
       run at the transistors' own input, and the fitted steps reduced the model's
       density to the transistors' own, so a broken gain, offset or step gain still
       agreed within a count.
     - high
     - One parameter set a corner and mode from block runs with the loop open: the
       integrator driven through the DAC cell by a seeded bit pattern at a quarter of full
       scale, the comparator from its staircase, the amplifier from its DC transfer. The
       model and agreement benches share that code.
     - ``agreement`` bench (model_error at the five inputs, built); a known-answer test in
       which a recorded transistor density against a model with one broken parameter
       gives model_error above 0.01 (``tests/test_model.py``, built); ``make
       agreement-fast`` outside CI (all five inputs at the three corners, within one
       count, ``doc/design_notes.rst`` 10.5). The three fast_hot runs in which bits changed before the
       DAC used them are mended by the comparator's pumped take and hold switches
       (``doc/design_notes.rst`` 12.6); the sign-off run gives the figures.
   * - C2
     - Whole modulator at fs, 0.8 V, 70 C: all 256 bits ones in slow mode and 54 wrong
       decisions in fast mode, because the comparator's floating preamplifier input
       relaxed toward a level above its trip through a 25 us phase.
     - high
     - Auto-zero switch on a pumped gate, so it is off by more than 0.5 V in p2; 30 fF far
       plates, which raise the input's share from 0.38 to 0.88; a pumped far-plate
       short. The boosters' pump capacitors doubled, since the Vinv-node switches also
       failed there in fast mode.
     - Rows fs_hot_density_slow, fs_hot_density_fast and fs_hot_comparator of
       ``signoff/crossings.toml``, in CI (built); ``make crossings`` for the whole
       modulator at every crossing (built, run on the present cells: density error
       0.0156 or less, ``doc/design_notes.rst`` 8.2).
   * - C3
     - .ci/run took 38, 37, 49 and 72 minutes over four landings, against a 30-minute
       aim; the whole-circuit runs at a two-hundredth of the period are the bulk.
     - high
     - The largest step chosen by R12's two measures against the four-times-finer run,
       with every run's decision check, at a hundredth and a fiftieth of the period in
       both modes; the three configurations run side by side in .ci/run.
     - ``make stepcheck`` (step, half and quarter, decision checks in each, built); the
       recorded wall time and CPU total of ``.ci/run``. Chosen: a hundredth of the
       period, since a fiftieth moved the output at the decision edges by 1.08 mV against a
       hundredth; against a four-hundredth a hundredth kept the same ones and moved the
       edges by 0.467 mV or less at typical and slow_cold in both modes, with no wrong or
       unheld decision at a hundredth, a two-hundredth or a four-hundredth. The run time,
       still over the aim, is in ``doc/design_notes.rst`` 13.
   * - C4
     - A change of speed in mid-p2 moved the amplifier's trip point while CH held the
       error of p1, while the datasheet said a change takes effect at the next edge.
     - low
     - A flip-flop in the IP takes the pin in p2 and passes it to the legs at the rise of
       p1e, each stage held as charge behind two switches.
     - ``make speedchange`` (the pin raised and lowered in mid-p2 at 20 kHz, built) and
       ``make speedhold`` (held levels at the slow and hot corners, built). Met: no
       cycle lost to either change.
   * - C5
     - The comparator bench loaded the phases with the first cut's switches, so its
       edges were not the modulator's.
     - low
     - The bench loads the phases with the integrator cell itself, with its reference,
       speed input and DAC.
     - ``comparator`` bench (built).
   * - C6
     - No planted circuit fault moved a model figure: CH returned to the summing node
       moves sndr_fast by 0.2 dB.
     - medium
     - The CH fault stays, listed as a miss; CF drawn as one unit is planted as the
       slip that moves the SNDR figures.
     - ``tests/faults/cf_one_unit.patch`` (built). It moves sndr_slow and sndr_fast by about
       6 dB on the present cells but leaves them above 50 dB, so it is aimed at
       settling_fast, the shortest row that it fails (1.508 % at slow_cold, design notes
       10.6); the CH fault stays listed in ``signoff/pending``.
   * - C7
     - At typical in slow mode with the largest step at a hundredth of the period, a
       decision at +84.9 mV came out zero: the hold took the latch while the next
       auto-zero swung the preamplifier output under the copy stage.
     - high
     - The far-plate gates follow the phase lines and hold no state through a gap; the
       decision is taken as charge at the fall of p2e from the preamplifier, a clocked
       copy and an inverter, with no regenerative stage, and passed to the hold in p1.
     - Decision check in every whole-circuit run; ``make stepcheck`` in both modes
       (built). Met: no wrong decision at a
       hundredth and a fiftieth of the period at typical in slow mode, nor at a fiftieth
       at typical and slow_cold in both modes; on the present cells none at a hundredth,
       a two-hundredth and a four-hundredth at typical and slow_cold in both modes. The take and hold switches around the
       held decision are pumped standard-threshold nfets, since leaky lvt pairs made
       latches there that a long step turned at fast_hot (``doc/design_notes.rst`` 12.6).
   * - S1
     - .ci/run took 7395 s and 659 CPU minutes on a clean clone, against the aim of 30
       minutes and 200 CPU minutes: 36 whole-circuit runs of 288 cycles, 15 step-bench
       runs of 11 to 12 CPU minutes each, Vinv start-up runs with no largest step, and the
       crossings' runs one after another on a single job.
     - high
     - The whole-circuit decks start from mid-supply and count from cycle 16; a fiftieth
       of the period in fast mode; a largest step for the Vinv start-up bench; the step
       bench rebuilt (S2); the legs written as single-finger devices; job counts for
       every configuration. The remainder over the aim is listed in
       ``signoff/pending``.
     - The wall time and CPU total that ``.ci/run`` prints; ``make stepcheck`` at the
       chosen steps (``doc/design_notes.rst`` 14).
   * - S2
     - integrator_step ran six transients of 33 cycles from power-up at a five-hundredth
       of the period to read four steps, about 11 CPU minutes a run in two configurations
       and under the CF fault.
     - high
     - The integrator starts at Vinv, warms up for six cycles at the coarse step, and the
       fine step is forced only in the cycles read, by the corners of a dummy PWL source.
     - The new bench against the old one in like states and with its step halved, at
       slow_cold and fast_hot in both modes (``doc/design_notes.rst`` 14.3, built); the
       settling rows.
   * - S3
     - The CH fault, aimed at sndr_fast, was not caught, so the modulator's configuration
       could not reach SIGNOFF PASS. The same patch moves the density at typical in fast
       mode to 171 ones against 160 (0.043).
     - medium
     - The fault, unchanged, is aimed at density_fast.
     - ``tests/faults/ch_to_sum.patch`` in the sign-off run (built).
   * - S4
     - The comparator has no latch: it resolves by the open-loop gain of three stages and
       decides both 1 mV inputs wrong at fs, 0.8 V, 70 °C, while the specification names a
       preamplified latch comparator.
     - medium
     - Later work: when the comparator is drawn it is rebuilt with a preamplifier, a
       regenerative latch started at one clock edge with every input node driven, and a
       static hold. Until then the datasheet names the block as built.
     - Not yet built; listed in ``signoff/pending`` (comparator_latch). The comparator
       bench and the decision check in every whole-circuit run cover the present block.
   * - S5
     - The SNDR rows rest on the model, and the agreement row compares densities, not
       spectra.
     - low
     - A -6 dBFS sine of 8 periods in 4096 counted cycles on the whole modulator at
       typical in fast mode, read under a Hann window against the noiseless model at the
       same tone phase, with the model's spread over 32 phases.
     - ``make long-record`` (built, outside CI), recorded in ``doc/design_notes.rst`` 14.
   * - S6
     - No planted circuit fault was caught on a model row. The model refused the negative
       CDS memory (−0.025) that a faulted circuit gave at fast_hot and stopped, which
       signoff counts as no catch.
     - medium
     - The model runs with any CDS memory below half the step gain in magnitude, a
       negative one among them; the CF fault is planted a second time, aimed at
       sndr_fast (49.73 dB at fast_hot under the fault with the single-finger legs).
     - ``cf_one_unit_model`` in the sign-off run (built); the model's tests of a negative
       memory and of a garbled one.
   * - S7
     - At fs, 0.8 V, 70 °C in slow mode, 2 of 12 mismatch samples give a density error of
       0.0234 against 0.02; the step bench reads a 20.1 mV offset there, from leakage into
       the floating nodes through a 25 µs phase.
     - medium
     - Later work: the leakage into top, sum and gate cut at its source, with the
       comparator's rebuild and drawing.
     - Not yet built; listed in ``signoff/pending`` (fs_hot_mismatch).
