=====================================
fagusdelta design review of the plan
=====================================

The plan was checked before any transistor-level work by reading it against the
specification and by hand calculation from the SKY130 model cards. One ideal first-order
loop was simulated in Python to settle the SNDR figure. Seven faults were found, and the
architecture carries each fix.

1 Findings
==========

The findings, their fixes and the test or run that covers each are listed in the table
below. A covering item marked *not built* does not exist yet and stands in
``signoff/pending``.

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
     - Known-answer test of the SNDR code, the ideal loop through the model's code, and
       the sndr rows (model: *not built*).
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
       100 or more per half; switches at vinv nodes sized for 0.4 V; dummies.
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
     - ``amp`` bench gain at VDD/2 +- 0.2 V (built); ``agreement`` at dc_input +-0.8
       (density half built, model half *not built*).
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
