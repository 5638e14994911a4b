=======================
fagusdelta datasheet
=======================

1 Description
=============

fagusdelta is a single-ended first-order switched-capacitor delta-sigma modulator in
SKY130 for an always-on sensor channel. It runs from 0.8 V to 0.9 V over 0 °C to 70 °C.
The input is ratiometric: full scale is ±VDD/2 about VDD/2, so the ideal ones-density is
vin/VDD. The bitstream and its clock are level-shifted into a 1.8 V domain for a sinc²
decimator.

The integrator is a correlated-double-sampling integrator around an inverter amplifier
of sixteen identical legs of low-threshold devices in weak inversion. In p1, CS samples
vin against Vinv while CT closes the amplifier round its own output and CH stores the
amplifier's input error. In p2, CH sits in series with the amplifier input, so that error
cancels, and CS dumps its charge into CF, which has no switch in series.

2 Ports
=======

The ports of the modulator (``cells/modulator.spice``) are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Direction
     - Description
   * - vdd, vss
     - analog
     - supply
     - 0.8 V to 0.9 V and ground
   * - vdd_logic
     - logic
     - supply
     - 1.8 V
   * - vin
     - vdd
     - in
     - Analog input, 0 to VDD, sampled onto CS
   * - clk
     - vdd
     - in
     - 20 kHz or 320 kHz, 50 % duty
   * - speed
     - vdd
     - in
     - 0 for one amplifier leg, 1 for sixteen; static
   * - bit_logic, clk_logic
     - vdd_logic
     - out
     - Bitstream and clock, level-shifted; bit_logic is read on the falling edge of clk_logic

3 Operating modes
=================

The speed pin selects one of the two modes below. A change of speed takes effect at the
next clock edge.

.. list-table::
   :header-rows: 1

   * - Mode
     - speed
     - Clock
     - Amplifier and reference legs
     - Band (OSR 128)
   * - Slow
     - 0
     - 20 kHz
     - 1
     - 78.125 Hz
   * - Fast
     - 1
     - 320 kHz
     - 16
     - 1.25 kHz

4 Blocks
========

Each block is one hand-written subcircuit in ``cells/``, with the reason for each size
beside the device. The main sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - inverter_amp
     - 16 legs, each nfet_01v8_lvt 0.9/0.8 um and pfet_01v8_lvt 5.4/0.8 um with source
       switches; leg 1 always on. L of 0.8 um sets gm per unit of gate capacitance for
       the slow_cold time constant, with the gain checked at fast_hot
       (``doc/plots/gmid_tables.png``, made by ``benches/gmid/gmid_tables.py``).
   * - integrator
     - CS 100 fF, CF 400 fF, CH = CT = 400 fF, all cap_mim_m3_1 units of 100 fF. Input and
       DAC switches are transmission gates of 20/0.15 um and 28/0.5 um. The four switches
       at Vinv nodes are minimum nfets driven by a boosted clock (1.39 V to 1.43 V) from a
       50 fF pump on vdd. The switched-capacitor network is its own subcircuit beside the
       amplifier.
   * - vinv_ref
     - 16 replica legs, the same devices as the amplifier's and switched like them, and a
       1 pF hold capacitor.
   * - comparator
     - Auto-zeroed inverter preamplifier whose input capacitor pair samples VDD/2 from two
       equal 10 fF MIM units, a clocked copy that drives a regenerative latch in p2, and a
       20 fF hold node that takes the decision in p1 only and drives the bit.
   * - dac
     - Two inverters; the second drives the CS bottom plate.
   * - clock_gen
     - Cross-coupled NAND non-overlap generator, delay stages of L 2 um, early and late
       taps, two-stage drivers.
   * - level_shifter
     - Cross-coupled 1.8 V pfets (0.42/2 um) with nfet_01v8_lvt pull-downs (2/0.25 um);
       two instances carry bit and clk.

5 Results
=========

The results below come from the sign-off run of these sources on 2026-12-22 (``.ci/run``
on a clean clone, ``signoff run signoff/fagusdelta.toml``), on the schematic netlists with
estimated wire loads. No layout is extracted yet. Each figure is the worst over the
typical, slow_cold and fast_hot corners unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Status
   * - Amplifier DC gain, one leg and sixteen legs
     - ≥ 26 dB
     - 29.70 dB and 29.07 dB (fast_hot)
     - met
   * - Integrator loop phase margin, one leg and sixteen legs
     - ≥ 60°
     - 97.2° (slow_cold) and 74.5° (fast_hot)
     - met
   * - Vinv loop phase margin
     - ≥ 60°
     - 91.4° (slow_cold)
     - met
   * - Integrator step error, 20 kHz and 320 kHz
     - ≤ 1 %
     - 0.51 % (fast_hot) and 0.36 % (slow_cold)
     - met
   * - Vinv start-up, 20 kHz and 320 kHz
     - ≤ 20 cycles
     - 1 cycle and 2 cycles (every corner)
     - met
   * - Ones-density error at 0.25 full scale, 20 kHz and 320 kHz
     - ≤ 0.02
     - 0.0039 and 0.0039
     - met
   * - Ones-density error at 0.25 full scale, 20 kHz, eight mismatch samples
     - ≤ 0.02
     - 0.0039 (typical)
     - met
   * - Ones-density error at five inputs, 320 kHz, typical
     - ≤ 0.02
     - 0.0023 to 0.0055
     - met
   * - Ones-density error at five inputs, 20 kHz, every corner
     - ≤ 0.02
     - 0.0023 to 0.0094 (fast_hot, dc_input -0.8)
     - met
   * - Power at typical, 20 kHz and 320 kHz
     - ≤ 2 µW, ≤ 20 µW
     - 0.45 µW and 5.29 µW
     - met

The step bench prints, beside the step error, the figures below, which no row holds.
They come from the same run.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - p2 residual
     - Output movement in p1
     - Input-referred offset
     - Top plate against vinv at the end of p1
   * - typical, 20 kHz / 320 kHz
     - 0.39 % / 0.026 %
     - 6.2 mV / 6.3 mV
     - 9.4 mV / 7.1 mV
     - 0.005 mV / 0.004 mV
   * - slow_cold, 20 kHz / 320 kHz
     - 0.34 % / 0.23 %
     - 6.0 mV / 6.2 mV
     - 2.5 mV / 1.0 mV
     - 0.018 mV / 0.004 mV
   * - fast_hot, 20 kHz / 320 kHz
     - 0.55 % / 0.050 %
     - 9.8 mV / 8.5 mV
     - 10.0 mV / 6.3 mV
     - 0.008 mV / 0.002 mV

The amplifier's crowbar current, printed by the amp bench and held by no row, is
0.19 µA (one leg) and 2.9 µA (sixteen legs) at typical, and 2.9 µA and 27.4 µA at
fast_hot. Power at fast_hot is 6.9 µW at 20 kHz and 51.3 µW at 320 kHz.

6 Verification status
=====================

The benches run at every sign-off corner in both modes: ``amp`` (DC gain at the trip
point and at VDD/2 ± 0.2 V), ``loop`` (Middlebrook loop gain of both integrator phases,
cut between the integrator's network and its amplifier, and of the Vinv replica),
``integrator_step``, ``vinv_startup``, ``modulator`` (288 cycles, 256 counted at the
1.8 V output) and ``agreement`` (five inputs in slow mode). Every whole-circuit run fails
any bit that disagrees with the integrator output by more than 5 mV at the end of p2, or
that changes before the DAC has used it. The ``comparator`` bench (offset, hysteresis,
decision delay and timing margins) runs outside the sign-off rows. ``make crossings`` runs
the short benches at the skewed and mixed corners; its results are in
``doc/design_notes.rst`` section 8. The behavioural model, the decimator and the drawn
integrator core are not built.
What is open is listed in ``signoff/pending``, and each design failure met so far is in
``doc/design_notes.rst``.
