==========================
fagusdelta design notes
==========================

Each entry is a design failure met while building the transistor-level modulator, with
its cause and its fix. Sections 1 to 6 hold the first cut, section 7 the repairs made
after it. Figures come from schematic simulation in ngspice with the kit's models, from
scratch runs of the named bench at the named corner.

1 Integrator
============

1.1 Charge from the gate switch moved the stored error
------------------------------------------------------

The first netlist gave CH and CS separate top-plate nodes and closed the p1 loop
through a 10 um switch straight onto the amplifier gate. Its channel charge (about
4 fC at typical) landed on the gate node, whose charge holds the stored amplifier
error from p1 into p2, so every cycle carried a fixed offset charge.

Fix: CS and CH share one top-plate node with one pair of switches, and the only switch
on the gate is small (3 um at first, W chosen by the loop margin) with a half-size
dummy. An isolated test of that switch with its dummy left 0.02 fC on 500 fF.

1.2 A half-size dummy on the top plate doubled the offset
---------------------------------------------------------

With a half-size dummy on the CS and CH top plate, a scratch loop (integrator, Vinv
reference and PWL clocks at typical, fast mode) settled with a density error of -0.045
at mid-scale, and each up-step was 16 mV short at the output. Removing the dummy
brought the offset to under 0.001. Cause: when the top-plate switch opens, the Vinv side
(1 pF and the replica) takes most of the switch's charge, so a dummy sized for an even
split over-corrects by about 4 fC.

Fix: no dummy on the top plate. The summing-node dummy stays; removing it changed
nothing measurable.

1.3 Amplifier gate capacitance set a 7 % step error
----------------------------------------------------

With legs of 1.5 um and 9 um the sixteen gates (168 um2) put about 0.9 pF on the
amplifier input, 2.2 times CH. The CDS residual charge is about
(CS + Cgate + CS Cgate / CH)(g2 - g1), so each step came out 6 to 7 % short and a little
asymmetric; the whole modulator showed a density error of 0.023 at mid-scale at
typical in fast mode.

Fix: legs of 0.75 um and 4.5 um at the same L of 1 um, which halves the gate capacitance
and the leg current at the same gain, and improves the p1 margin. (These legs were later
found starved at slow_cold, see 7.2.)

1.4 p1 loop margin under 60 degrees
-----------------------------------

With a 1 um gate switch the p1 loop (output, CT, gate switch, gate) showed 58.5 degrees at
slow_cold and fast_hot in fast mode. Fix: the gate switch widened to 3 um (63 and 69
degrees), then the narrower legs (1.3) gave 70 and 76 degrees.

2 Vinv reference
================

2.1 The replica tripped 38 mV away from the amplifier in slow mode
------------------------------------------------------------------

At fast_hot in slow mode the amplifier's trip point was 0.567 V against 0.529 V in fast
mode. The fifteen disabled legs still hang on the output and leak through their off
source switches. A reference with fewer legs than the amplifier would leak in another
ratio.

Fix: the reference is a full sixteen-leg replica with the same speed switching.

3 Comparator, clock generator and level shifter
===============================================

Each was first cut in its own bench at the three corners and the crossings before it
joined the modulator.

3.1 Auto-zero injection gave +7.5 mV offset
-------------------------------------------

The first auto-zero transmission gate (1 um) put its charge on the preamplifier input,
+7.5 mV at typical and +8 mV at fast_hot. Fix: a smaller gate with half-size dummies
clocked the other way, within 2 mV at all three corners.

3.2 A sample switch gave 17 mV of hysteresis
--------------------------------------------

A switch that carried the preamplifier output onto the latch node shared the last
decision back at the start of p2, and the preamplifier output recovered slowly at
slow_cold. Fix: a clocked copy of the preamplifier drives the latch, so the preamplifier
output sees gates only.

3.3 Low-threshold pfet leakage gave -23 mV at fast_hot
------------------------------------------------------

An off pfet of L 0.35 um with its source at vdd leaks 89 nA at ff 70 C (200 nA at fs
70 C). Fix: the far-plate rail pfet at L 1, input pfets touching only one far plate, and a
short pair that joins the far plates.

3.4 The auto-zero pfet re-zeroed the input in p2 at fs, 0.8 V, 70 C
--------------------------------------------------------------------

With L 0.35 and then 0.5 um it leaked enough over a 25 us phase at 20 kHz to move the
threshold by more than 30 mV. Fix: 1.26/0.75 um; L 1 um made the auto-zero loop ring at
slow_cold, so the margin is narrow on both sides.

3.5 Early-to-late lead of the clock generator
---------------------------------------------

Four light inverters between the early and late taps gave a lead of 0.6 to 2.5 ns.
Fix: the late taps follow one delay stage of L 2 um, a lead of 6.3 ns (fast_hot) to
26.7 ns (slow_cold).

3.6 Leakage of the clock generator and the level shifter
--------------------------------------------------------

Low-threshold pfets at L 0.35 um leak about 150 nA/um at ff 70 C, 3.7 uA in the clock
generator. Fix: every pfet at L 0.5 um (0.40 uA). The level shifter's input inverter pfet
went to L 1 um and its pull-downs to L 0.25 um, 2 nA from vdd at fast_hot.

3.7 The copy inverter took the latch during the hold
------------------------------------------------------

In whole-circuit runs the hold latch sometimes followed the latch node when the copy
inverter took it at the start of p2. Fix: the copy inverter is enabled by p2 and by its
delayed copy in series, so it takes the latch only after the hold has closed. Runs at 100
steps a period still showed occasional 0011 patterns at mid-scale afterwards (see 5.2).

4 Benches
=========

4.1 The loop bench read a phase margin of 272 degrees
-----------------------------------------------------

The current-injection ratio was taken with the wrong sign, so the loop gain's phase rose
with frequency. Fix: with the voltage ratio Tv = -vx/vy and the current ratio
Ti = ix/iy (both currents leaving the injection node, x on the amplifier side), a driver
of gain a into a load of relative impedance r gives Tv = a + r and Ti = (1 + a)/r, and
Middlebrook's formula returns a/(1 + r). A unit test holds that identity.

4.2 The DC-bias inductors disturbed the low end of the sweep
------------------------------------------------------------

With 1 GH inductors the loop gain at 1 Hz was set by the inductor path. Fix: 1e15 H and
a sweep from 100 Hz.

4.3 The agreement bench ran without its load cell
--------------------------------------------------

The agreement command builds its deck on signoff's netlist, which holds only the cells
the bench names. The kit's buf_2 that loads the level shifters was not named, so ngspice
stopped on an unknown subcircuit at every corner. Fix: the bench names the buf_2 cell.

4.4 A Vinv run that never settled gave no figure
------------------------------------------------

The start-up measure refused a run that ended before Vinv had stayed within 1 mV for five
samples, so the 320 kHz row at slow_cold showed as not measured. Such a run is decided:
the count is at least the run's length. Fix: the measure then prints one cycle more than
the run lasted, and a test holds it.

5 Simulation
============

5.1 Whole-circuit runs took 38 minutes in slow mode
---------------------------------------------------

The first modulator bench asked for 20 ns print steps, and ngspice takes the smaller of
the print step and a fiftieth of the run as its largest internal step. In slow mode that
forced 2,500 steps a clock cycle, and ten cycles took 79 s (38 minutes for 288). Fix: the
step is tied to the clock period in every whole-circuit deck.

5.2 Coarse steps flipped the comparator's hold latch
----------------------------------------------------

With a largest step of a fiftieth or a hundredth of the period, 288-cycle runs at
mid-scale in fast mode at typical showed runs of four to eight equal bits, which a working
first-order loop cannot make, and the density error moved between 0.02 and 0.07 from one
step setting to another (trapezoidal and Gear integration, trtol 1 and 7, chgtol 1e-14
to 1e-16 were tried). In one such event the hold latch and the latch node flipped within
one 4 ns step while both hold inputs stayed high. With steps of a thousandth of the period
(3 ns in fast mode) the same input gave 129 ones of 256 (density error 0.004), with either
integration method, and a 60-cycle run gave output steps of +0.1023 V and -0.1013 V, a
density of 0.5025 by charge balance.

A whole-circuit run of 288 cycles at a thousandth of the period took over 16 CPU minutes
in either mode with eight runs sharing the machine, which puts the 34 whole-circuit runs
of sign-off well past the CI time. The density decks therefore step at most a two-hundredth
of the period. The comparator was rebuilt (7.1), and its new hold keeps the decision as
charge rather than in a bistable (7.11).
The integrator step bench steps at a five-hundredth and the Vinv start-up bench at a
thousandth of the period, since they are short.

5.3 CPU time of the whole-circuit runs
--------------------------------------

The first cut's sign-off run (38 minutes 41 seconds of wall time, 275 CPU minutes on 8
cores) took 293 s to 365 s for each 288-cycle whole-circuit run. The figures of the
repaired circuit are below. They come from two runs of ``.ci/run`` on clean clones with
an empty HOME on 2026-12-22, on one 8-core machine, with the largest step a
two-hundredth of the period; both gave the same specification table. The run times are
read from each run folder's first and last file in the first of them, eight runs sharing
the machine.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
   * - Wall time of ``.ci/run``
     - 34 minutes 37 seconds and 34 minutes 43 seconds
   * - CPU time
     - 249 and 233 minutes (user), 58 simulation runs
   * - Whole-circuit runs (modulator and agreement benches, 34 runs)
     - 201 CPU minutes, 330 s to 402 s each
   * - Step bench (six runs) and Vinv start-up (six runs)
     - 32 and 15 CPU minutes
   * - Time points a clock cycle
     - 275 (slow_cold, 320 kHz) to 309 (typical, 20 kHz)

One 288-cycle run of the density row (a quarter of full scale) took the times below in
that sign-off run, with the time points ngspice reported for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow mode (20 kHz)
     - Fast mode (320 kHz)
   * - typical
     - 362 s, 309 points a cycle
     - 305 s, 292 points a cycle
   * - slow_cold
     - 374 s, 300 points a cycle
     - 307 s, 275 points a cycle
   * - fast_hot
     - 345 s, 310 points a cycle
     - 294 s, 295 points a cycle

The five longest runs were the agreement run at typical, mid-scale (402 s), two
mismatch samples of the slow-mode density row (397 s and 387 s), the agreement run at
slow_cold, mid-scale (387 s) and the slow-mode step bench at slow_cold (385 s). The
whole-circuit runs are near the 5-minute budget and set the CI time. On another 8-core
machine of the same kind the first cut's CI ran twice as long, which would put this
run near 70 minutes, over the 40 minutes that the CI time is held to where it is
measured. The 233 to 249 CPU minutes are also over the 200 that a machine with fewer cores
needs. Halving the points a cycle is the next lever, and it must first pass the step
check of 7.12 at the coarser step.

6 Failures of the first cut
===========================

These were seen in the first cut's sign-off run. Section 7 holds their repairs, and the
sign-off run of the repaired circuit meets every row they touched.

6.1 Vinv ripples with the bitstream at slow_cold in fast mode
-------------------------------------------------------------

At slow_cold in fast mode, Vinv at the end of p1 alternates between 0.4049 V and
0.4063 V with the DAC level that the sampling capacitors leave, and never stays within
1 mV. The sixteen replica legs carry about 8 nA each there, too little to recover from
the 50 fC kick of CS and CH within one phase, once the legs were narrowed (1.3). Planned
fix: wider replica legs at the same width ratio, or more of them in fast mode, with the
trip point checked against the amplifier's. Repaired by the new legs (7.6).

6.2 Integrator step error at slow_cold
--------------------------------------

The step error reached 12.9 % in slow mode and 7.7 % in fast mode at slow_cold, and
4.8 % in slow mode at fast_hot, against 0.4 % and 0.01 % at typical. The single-pole
settling of the p2 loop predicts well under 1 % at slow_cold, so the error is more likely
the p1 hold loop or the top-plate switches (about 1.8 MOhm at 0.4 V at slow_cold) not
reaching their final state, or leakage over the stretched reference phases. The slow
legs (7.2), the switches at the vinv nodes (7.3) and the hold latch's flips (7.11) were
found behind it, and a read that fell inside a clock edge (7.10).

6.3 Density error and its spread
--------------------------------

The ones-density error at a quarter of full scale ranged from 0.000 to 0.035 over the
corners and from 0.004 to 0.059 over eight mismatch samples at typical in slow mode. The
hold-latch flips of 5.2 contribute; the rest is the integrator's offset (about +2.5 mV
input-referred at typical from the CDS residual) and the comparator's. With the repairs
of section 7 the error is 0.0039 or less at the three corners and over the mismatch
samples.

6.4 Amplifier gain at the fs, 0.8 V, 70 C crossing
--------------------------------------------------

At fs, 0.8 V, 70 C in slow mode the amplifier's gain at its own trip point is 25.9 dB;
the trip point sits at 0.633 V, above the output range, where the gain at the range
edges is 28.6 dB (top) and 27.5 dB (bottom). The amp bench prints the lowest of the three.
With the L 0.8 um legs the figure at the trip point is 24.97 dB (7.7).

7 Repairs of the first cut
==========================

7.1 The comparator raced its own delay lines
--------------------------------------------

The first comparator sequenced a copy stage and its hold latch through delay lines of
L 8 um and 3 um into 5 fF (7 ns to 50 ns over the corners), of the order of the
simulator's time step. The decision check added to the whole-circuit measure (7.8) found
15 bits decided against an overdrive of 5.6 mV to 15.9 mV in one 288-cycle run at
typical, 320 kHz, mid-scale (density error 0.043).

Fix: the comparator was rebuilt around one edge. A clocked copy of the auto-zeroed
preamplifier drives a regenerative latch in p2, and the fall of p2 turns the copy off and
the latch's feedback on together. The result is passed in p1 only onto a 20 fF hold node
that drives the bit (7.11). The far plates of the VDD/2 pair are parked on the rails and
joined to the input by interlocked gates, each waiting for the one before it. In the
comparator bench the smallest timing margin is 32 ns at slow_cold against an
edge-to-edge spread of 1.7 ns (19 times), and no decision is wrong at 2 mV or more at the
three corners in either mode.

7.2 The amplifier legs were starved at slow_cold
------------------------------------------------

One leg of 0.75/1 um and 4.5/1 um settled the integrator with a time constant near 5 us
at slow_cold against 25 us half periods, and sixteen legs likewise in fast mode. Widening
does not help, because all sixteen gates load the amplifier input in both modes. Fix:
L 0.8 um at 1.5 times the W/L (nfet 0.9/0.8 um, pfet 5.4/0.8 um), since gm per unit of
gate capacitance goes as 1/L² in weak inversion. The p2 crossover at slow_cold rose from
38 kHz to 51 kHz in slow mode (3.1 us) and from 676 kHz to 934 kHz in fast mode (170 ns),
against 4.5 us and 275 ns needed. The gain at fast_hot fell by about 2 dB, to 29.1 dB.

7.3 The switches at Vinv nodes did not conduct at slow_cold
-----------------------------------------------------------

Near 0.4 V at ss, 0 C and 0.8 V both halves of a transmission gate are at or below
threshold, and the top plate ended p1 2.6 mV from vinv in fast mode. Fix: the four
switches at vinv nodes are single minimum nfets whose gates are driven by a boosted
clock. A 50 fF pump capacitor, recharged to vdd while its phase is low, is lifted by vdd
through a NOR plate driver, and an output stage between the pump node and vss drives the
gates to 1.39 V (slow_cold) to 1.43 V (fast_hot). Every charge comes from vdd and none
from the summing node. The top plate now ends p1 within 0.03 mV of vinv at slow_cold in
fast mode.

7.4 The booster's recharge pfet leaked the boosted node
-------------------------------------------------------

With a low-threshold recharge pfet the boosted level fell from 1.38 V to 0.90 V within
12 us at fast_hot in slow mode. Fix: a standard-threshold pfet_01v8, gated by the output.
A 32 fF pump gave only 1.29 V at fast_hot, so the pump is 50 fF.

7.5 The off DAC switch leaked into the sampled input
----------------------------------------------------

The bottom-plate transmission gate's low-threshold pfet at L 0.35 um leaked 0.73 uA at
fast_hot while the DAC was high, and the sample of a 0.450 V input came out at 0.457 V,
a +10 mV offset. Fix: W 28 um at L 0.5 um, which leaks 81 nA and leaves the p2 residual
at slow_cold unchanged.

7.6 Vinv followed the bitstream at slow_cold
--------------------------------------------

The first cut's replica legs were as starved as the amplifier's (7.2). With the new legs
in the replica, Vinv at the end of p1 still alternates with the bit by 0.70 mV at
slow_cold in fast mode, inside the 1 mV window, and settles in 3 cycles. The replica alone
recovers from a 50 fC kick to 2 uV by the end of a fast-mode phase; inside the modulator
the recovery is set by the switches at the vinv nodes.

7.7 Disabled legs leak at fs, 0.8 V, 70 C
-----------------------------------------

The low-threshold source switches of the fifteen disabled legs leak 1.2 uA at fast_hot.
At fs, 0.8 V, 70 C this moves the slow-mode trip point to 0.635 V and leaves 25.0 dB of
gain there; at the edges of the output range the gain is 27.5 dB and more.
Standard-threshold source switches gave 27.2 dB at the trip point, but the slow-mode
density moved by 0.035 to 0.043 in the runs that tried them. Those runs still used the
first comparator (7.1), so the density shift is not settled. The low-threshold switches
are kept, and the crossing is listed in ``signoff/pending``.

7.8 The integrator output is open-loop at the decision edge
-----------------------------------------------------------

The whole-circuit measure now fails any bit that disagrees with the comparator input by
more than 5 mV. Read at the fall of p2, it flagged correct decisions: once the top-plate
switches open at the end of p2, the amplifier has no feedback until p1, and the
integrator output swings by up to 300 mV within a few nanoseconds in slow mode (30 mV in
fast mode) before the comparator's edge. In slow mode the clock edge moves the output
from about 3 ns before p2eb starts to rise. The comparator's input network does not follow
these transients, and every bit agreed with the output 20 ns before that edge in the runs
made. The measure therefore reads the output 20 ns before p2eb starts to rise, where the
integration is complete, and a test holds that a transient from 5 ns before the edge is
not read.

7.9 The comparator's far-plate kick was remembered at slow_cold
---------------------------------------------------------------

Joining the far plates to the input in p2 lifted pre_in by 22 mV to 54 mV for a few
hundred nanoseconds, and a preamplifier at L 1 um took about 2 us to forget it, so inputs
of -5 mV to -1 mV were decided as ones at slow_cold in fast mode. Fix: the far plates are
shorted together first and joined to the input afterwards, the short pair is 3 um and the
input pair 2 um wide, and the preamplifier and its copy are at L 0.6 um. A direct input
switch on far_high leaked 11 mV into it at fast_hot and was removed, and narrower or
stacked short pfets slowed the sharing and brought the slow_cold errors back.

7.10 Numerical traps in the benches
-----------------------------------

Several bench figures rested on ngspice details rather than on the circuit.

- A time passed through ``$&`` keeps six significant digits, a 10 ns grid late in a
  slow-mode run, and a read meant for 5 ns before an edge fell inside it (6.0 % step
  error where the waveform gave 0.35 %). Reads near an edge are now taken at a crossing
  or from a crossing 20 ns back.
- Vectors made with ``let`` before a ``tran`` are not seen in the new plot, so running
  maxima are kept as control variables; ``compose ... values a -b`` reads a subtraction,
  so negative values are put in parentheses.
- In the comparator bench the solver took one 3 ns step across the p2 and p2b edges at
  320 kHz, so the measured edge spread wandered from 0.4 ns to 8 ns, and with trapezoidal
  integration and large steps the hold latch flipped within one step at sf 70 C and
  slow_cold at 20 kHz while a run at a tenth of the step held it within 1 mV. The
  comparator bench runs with trtol 1, Gear integration and reltol 1e-4, checked against
  a run at half the step.
- Once the network was its own subcircuit, the loop bench's summing node sat at 0 V at
  the operating point. It is now a port of the network, tied to vinv through a 1e15 H
  inductor.

7.11 A set-reset hold latch flipped in mid-p2
---------------------------------------------

The first form of the new comparator held the bit in a NAND set-reset latch that listened
in p1 only. Whole-circuit runs showed bits that were read correctly at the clock's falling
edge and had changed before the end of the next p2, so the DAC used the other level: 24
bits in one 288-cycle run at typical, 20 kHz, a quarter of full scale (density error 0.098),
and one or two in each 320 kHz run. The hold latch flipped within the one time step in
which the regenerative latch crossed over as the integrator output passed VDD/2 in mid-p2,
with its set and reset inputs high on both sides of the step. Gear integration, reltol
1e-4, trtol 1, 5 fF on the set and reset nodes, and 20 fF or 50 fF on bit and bitb all
left flips in a 60-cycle run at 20 kHz; a run at a thousandth of the period left one.

Fix: no second bistable. The decision passes in p1 through a buffer and two switches onto
a 20 fF hold node that drives the bit inverter. Outside p1 a clocked keeper drives the node
between the two switches to the hold node's own level, so the open switch carries no
leakage and no loop through the hold node is closed in any phase. The same 60-cycle run
shows no flip. A first try with one standard-threshold switch leaked the hold node across
the threshold 7.6 us into a 25 us phase at fast_hot; at L 0.5 um the same switch did not
pass at slow_cold; and driving a 50 fF node straight from the regenerative latch turned
decisions back at slow_cold, so the buffer stays.

The whole-circuit measure now also fails any bit that changes between its read at the
falling clock edge and the end of the following p2, where the DAC has used it.

7.12 The largest time step against a run four times finer
---------------------------------------------------------

``make stepcheck`` runs the whole modulator at typical, 320 kHz, mid-scale, at the
sign-off step (a two-hundredth of the period, 293 time points a cycle) and at a step four
times finer (868 points a cycle). With the final comparator both runs counted the same
ones over the 256 counted cycles, and the integrator outputs at the first 63 decision
edges agreed within 0.14 mV. At the 64th edge the two runs slipped one pair apart, the
neutrally stable mid-scale pattern, and came back together within 0.32 mV by the 77th.
The second measure (within 0.5 mV over 64 edges) is therefore missed by one edge and is
listed in ``signoff/pending``. With the first form of the new comparator the same
comparison gave 0.46 mV over 63 edges and the slip at the same edge. The sign-off step
was kept, because every decision check passes at it and the slip is not a wrong
decision.

8 Crossings
===========

``make crossings`` ran the short benches of the repaired cells once at the crossings
(ss 70 C; ff 0.8 V at 70 C and 0 C; sf and fs 0.8 V 70 C; tt devices with high passives
at 0.8 V, 0 C and with low passives at 0.9 V, 70 C), in both modes, on 2026-12-22. Every
figure is from the schematic. The results are below; the misses stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at the crossings
   * - amp
     - 27.5 dB or more in every case but fs 70 C in slow mode: 24.97 dB at the trip point
       (0.635 V, above the output range), 27.66 dB and 26.64 dB at the range edges
   * - loop
     - 72.2 degrees or more (fs 70 C, fast mode, p1); Vinv loop 88.9 degrees or more
   * - comparator
     - no wrong decision at 2 mV or more, except 4 at -3 mV and -2 mV at fs 70 C in fast
       mode; smallest margin 6.9 times the edge spread (fs 70 C)
   * - vinv_startup
     - 1 cycle in slow mode and 2 in fast mode everywhere
   * - integrator_step
     - 0.90 % worst (fs 70 C, slow mode); input-referred offset up to 27.0 mV at fs 70 C
       in slow mode and 16.0 mV with low passives at 70 C in fast mode, against 10 mV or
       less at the sign-off corners

The offset at fs 70 C is the largest open item that these runs found. The whole
modulator was not run at the crossings.

8.1 Crossings of the fingered cells
-----------------------------------

The short benches were run again at the seven crossings in both modes on the cells as
drawn finger by finger, with the clocked benches at gmin 1e-15 and the step bench on the
extracted core (``signoff sim benches/crossings/crossings.toml amp loop comparator
vinv_startup integrator_step --corner`` with all seven crossings ``--at speed=0,1``,
2026-12-23). Amplifier and loop figures are from the schematic, the step bench's from the
extracted core with the other blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at the crossings
   * - amp
     - 26 dB or more at five crossings. Misses: 20.19 dB at fs 70 C in slow mode (the trip
       point sits at 0.662 V, where the gain is 10.2), 25.51 dB there in fast mode (at the
       upper edge of the output range), and 25.72 dB and 25.75 dB at ff 0.8 V 70 C (lower
       and upper edge). The fingered devices lost about 2 dB at ff 0.8 V 70 C against the
       single wide devices of the runs above.
   * - loop
     - 75.8 degrees or more (ff 0.8 V 70 C, fast mode, p1); Vinv loop 88.6 degrees or more
   * - comparator
     - no wrong decision at 2 mV or more, except at fs 70 C: 12 in slow mode and 4 in fast
       mode; smallest margin 8.6 times the edge spread (fs 70 C)
   * - vinv_startup
     - 1 cycle in slow mode and 2 in fast mode everywhere
   * - integrator_step
     - 0.21 % or less and the top plate within 0.1 mV of Vinv at six crossings;
       input-referred offset up to 10.1 mV (ff 0.8 V 0 C, fast mode). At fs 70 C the
       slow-mode run stuck at one (the output at 22 mV and the DAC high in every cycle,
       so the bench's gain measure failed), and in fast mode the top plate ended p1
       24 mV to 92 mV below Vinv, with a step error of 79 % and an offset of -112 mV.

The fs 70 C failures have two causes. The comparator forgets its input through a
slow-mode p2 (``doc/design_review.rst`` C2). The switches at the Vinv nodes see a Vinv of
0.575 V in fast mode there, and their boosted gates reached only 1.14 V in mid-p1 and
0.91 V at its end (a scratch run of the step bench with the boosted nodes saved), so the
top plate did not recover from the bottom plate's kick within a fast-mode p1. The
amplifier misses stand in ``signoff/pending``.

8.2 Crossings of the present cells
----------------------------------

``make crossings`` was run on the present cells (comparator of 12.6 and amplifier with the
ps tie of 12.7, largest step a hundredth of the period) on 2026-12-23, with the whole
modulator at a quarter of full scale, in both modes at all seven crossings. The comparator
runs were first made before the ps tie went into the amplifier and were made again after
it (``signoff sim signoff/crossings.toml comparator`` at the seven crossings, both modes,
2026-12-23): no wrong decision at 2 mV or more, and the same margins to three figures. Whole-circuit, Vinv start-up and step figures are from the
extracted core with the other blocks' schematics, the others from schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ones at 0.25 (20 kHz / 320 kHz)
     - Power µW (20 kHz / 320 kHz)
     - Comparator margin (× spread)
     - Amplifier gain dB (worst mode)
   * - ss, 0.8 V, 70 C
     - 161 / 161
     - 0.257 / 3.28
     - 16.8
     - 29.74
   * - ff, 0.8 V, 70 C
     - 162 / 162
     - 2.37 / 22.6
     - 20.6
     - 26.88
   * - ff, 0.8 V, 0 C
     - 162 / 161
     - 0.401 / 4.62
     - 21.5
     - 30.33
   * - sf, 0.8 V, 70 C
     - 161 / 161
     - 0.278 / 3.46
     - 20.1
     - 29.67
   * - fs, 0.8 V, 70 C
     - 164 / 163
     - 3.44 / 23.4
     - 6.7
     - 26.63
   * - tt, high passives, 0.8 V, 0 C
     - 160 / 161
     - 0.121 / 1.53
     - 19.8
     - 30.60
   * - tt, low passives, 0.9 V, 70 C
     - 162 / 161
     - 1.84 / 22.6
     - 19.5
     - 30.93

The ideal count is 160, so the worst density error is 0.0156 (fs, 0.8 V, 70 C, slow mode),
against 0.02. No whole-modulator run decided a bit against an overdrive above 5 mV or let a
bit change before the DAC had used it. The comparator made no wrong decision at 2 mV or more;
at fs, 0.8 V, 70 C it decided the two 1 mV inputs wrong in each mode, as before. The loop
margin is 79.2 degrees or more (fs, 0.8 V, 70 C, slow mode) and the Vinv loop 88.0 degrees
or more, and Vinv starts up within 1 cycle at 20 kHz and 2 at 320 kHz everywhere.
The step bench read 0.161 % or less at every crossing in both modes (fs, 0.8 V, 70 C, slow
mode), with the input-referred offset up to 20.1 mV there and 17.0 mV at ff, 0.8 V, 70 C.
Seven of its fourteen runs first ran out of signoff's 30-minute time-out while lowered in
priority beside the clean-clone CI run and were run again afterwards on an idle machine.

9 The drawn integrator core
===========================

``layout/integrator.py`` draws the whole integrator (``cells/integrator.spice`` with the
amplifier of ``cells/inverter_amp.spice``) as one flat cell in gdstk; ``make layout``
writes ``build/gds/integrator.gds``. Every device is a row of fingers: vertical gates
over one diffusion, a local-interconnect and metal-1 strip on each source and drain, and
one contacted poly bar on one side. Strips run straight to horizontal metal-2 tracks, one
per net in each band beside a device row, and a net's tracks meet on one vertical metal-3
riser. The 13 MIM units sit in a 5 by 3 block inside a ring of 20 dummies: CS at the
centre of the middle row with two CF units on each side, the CH row above and the CT row
below, each with a dummy at its centre. Dummies are joined on metal 3 and each is shorted
top to bottom by a via3, on vss. ``signoff run signoff/integrator.toml`` finds no DRC error
(KLayout and Magic) and the layout matches the schematic; the planted fault
``tests/faults/cf_unit_as_cs.patch`` (a CF unit wired as CS) fails LVS.

9.1 The first floorplan starved the boosters
--------------------------------------------

The first floorplan put every riser at the right of the core, so the tracks of the boosted
clocks ran 50 to 70 um from their devices. Extraction gave 52 fF on a boosted node and
37 fF on its pump node, against 3 fF and 2 fF estimated in the schematic. At slow_cold the
pump node then rose only to 0.825 V (a scratch run of the whole modulator on the extracted
core): as the plate lifted, the 50 fF pump spent its charge on bringing the boosted node up
from 0 V, and the Vinv-node switches no longer conducted (the step bench's first run read
the top plate 0.10 V from Vinv at the end of p1, with the output at the rail).

Fix: each booster is a cluster, its nfets below its supply-well pfets and its pump well,
with its pump capacitor just above and the risers of its own nets in a corridor beside
it; only the nets shared with the amplifier and the array keep risers at the right. The
boosted nodes came down to 7 to 9 fF and the pump nodes to 11 to 14 fF, and the pump node
reached 1.31 V at slow_cold (1.39 V to 1.43 V in the schematic).

9.2 Clock wires beside top and sum gave a 13 mV offset
------------------------------------------------------

With the clusters, the switches at the Vinv-side nodes still stood in the clusters, with
their boosted gates and their top, sum, gate and track strips in one band, and the tracks
of those nets passed over the second cluster. Extraction gave 0.6 to 1.1 fF from the
boosted clocks and the plate drivers onto each of top, sum, gate and track. CS is 100 fF,
so a quarter of a femtofarad from a 1.3 V clock is 3 mV at the input. The step bench on
the extracted core read an input-referred offset of 13.0 mV at slow_cold in fast mode,
and the modulator's density error at a quarter of full scale was 0.0234 in both modes
there, over the 0.02 limit. Scratch runs of the same step bench with the extracted
couplings moved to ground gave 4.4 mV with all of them moved and 4.2 mV with only those
to clock nets moved, so the clock couplings made the difference.

Fix: the four switches moved to the right end of the nfet row, beside the risers of top,
sum, gate, track and vinv, with their gate bars below, so their boosted gates are wired in
the band below the row and their Vinv-side nets in the band above, where no clock wire
runs. The clock couplings onto those nodes fell to 0.02 to 0.07 fF each; the step bench
read 4.9 mV (slow mode) and 2.8 mV (fast mode) at slow_cold, and the density error became
0.0117 and 0.0078 there (``signoff sim signoff/fagusdelta.toml modulator --corner
slow_cold``, 2026-12-22). The boosted nodes went up to 12 and 13 fF with the longer run
to the switches, and the boosted level at slow_cold fell to 1.23 V (scratch run); the top
plate still came within 0.02 mV of Vinv at the end of p1 in the step bench.

9.3 What the drawn core adds
----------------------------

Magic's extraction (capacitance only) of the final layout, per net, all couplings summed:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
     - Largest parts
     - Schematic estimate before
   * - gate (amplifier input)
     - 88 fF
     - 25 fF to vss, 22 fF to top (beside CH), 20 fF to out
     - 12 fF
   * - out
     - 110 fF
     - 34 fF to vss, 20 fF each to gate, track (beside CT) and sum (beside CF)
     - 15 fF
   * - top
     - 54 fF
     - 22 fF to gate, 19 fF to vss
     - 12 fF
   * - sum
     - 36 fF
     - 19 fF to out (beside CF)
     - 6 fF
   * - boosted clocks
     - 12 and 13 fF
     -
     - 3 fF
   * - pump nodes
     - 11 and 12 fF
     - 4 fF to the lift plate (beside the pump capacitor)
     - 2 fF

Much of it is the MIM units' own fringe beside CH, CF and CT, and the amplifier legs'
contact strips beside their gates. The amplifier and loop benches still simulate the
schematic subcircuits, since the loop is cut inside the drawn cell; the loop bench
carries the extracted gate, out and sum wiring as lumped capacitors (``benches/loop.sp``),
and the amplifier bench carries none.

9.4 Run time on the extracted core
----------------------------------

The extracted core has 580 capacitors between its nets, and a whole-circuit run on it took
about 1.6 times as long as on the schematic with the default sparse solver (a 288-cycle
run at slow_cold, a quarter of full scale: about 10 minutes). With KLU the same two runs
took 7.6 minutes (slow mode) and 6.2 minutes (fast mode) and gave the same ones counts and
decisions, so the whole-circuit decks (modulator, step, Vinv start-up, and the agreement
and step-check decks made from the modulator deck) use KLU. No noise analysis runs in them.

9.5 The replica's wide devices tripped away from the drawn fingers
------------------------------------------------------------------

On the extracted core the modulator's density error at a quarter of full scale rose to
0.039 at fast_hot in slow mode (0.0039 on the schematic), and the step bench there read an
input-referred offset of 26 mV, against 12 mV on the schematic. The drawn legs are rows of
fingers (the pull-up as three 1.8 um fingers, the source switches as two 1.5 um and five
1.8 um fingers), while ``vinv_ref`` still wrote each device as one wide transistor. The
kit's models are binned by width, so the two are different devices: a DC run of sixteen
self-biased legs of each kind put their trip points 50 mV apart at fast_hot in slow mode,
20 mV at typical and 14 mV at slow_cold.

Fix: ``vinv_ref``, ``inverter_amp`` and the transmission gates of ``integrator`` are
written finger by finger as drawn, with junction areas per finger. The step bench on the
extracted core then read 3.0 mV at fast_hot in slow mode and the density error there
became 0.0117 (``signoff sim signoff/fagusdelta.toml integrator_step --corner fast_hot
--at speed=0`` and ``modulator`` at dc_input 0.25, 2026-12-22); the eight mismatch samples
of that run, at fast_hot, ranged from 0.0039 to 0.0195.

9.6 The simulator's gmin drained the floating nodes
----------------------------------------------------

The extracted core missed settling_slow at typical (1.28 % in the clean-clone run, 1.43 %
with the fingered replica), while slow_cold and fast_hot gave 0.38 % and 0.66 %. A scratch
run of the stretched cycle showed the output creeping by 1.3 mV through the three
half-periods of p2, with the summing and top-plate nodes and the amplifier gate losing
charge together. The same creep came with the schematic integrator and with only leg 1
in place, at half the largest step and with Gear integration, so it was neither the
layout, the disabled legs nor the integration method. The drain junction currents of the
switches at those nodes read -0.50 pA at tt 27 C, -0.50 pA at ss 0 C and -0.57 pA at ff
70 C at 0.5 V: ngspice's gmin of 1e-12 S across each junction, not the kit's junction
model. In slow mode that is about 0.3 fC a cycle from nodes that hold 100 fF to 400 fF.

Fix: every clocked bench (modulator, and the agreement and step-check decks made from
it, integrator step, Vinv start-up, comparator) sets gmin to 1e-15 S. The step bench at
typical in slow mode then read 0.08 % and an input-referred offset of 9.0 mV, against
1.0 mV before; the artefact had hidden most of that offset (``signoff sim
signoff/fagusdelta.toml integrator_step --corner typical --at speed=0``, 2026-12-22).

10 Behavioural model
====================

10.1 The CDS leakage could not be fitted from a clocked run
-----------------------------------------------------------

A first characterisation drove the integrator with forced DAC patterns and fitted the
leakage 1 − p to the output at the end of each p2. Near 1e-3 the effect on 20 cycles is
about 0.1 mV, while the fit left 0.8 mV of misfit, and it returned negative leakages.
Fix: the leakage is κ/A² with A from the amplifier's DC transfer at the output level and
κ from the capacitances; the amplifier's input capacitance in κ comes from the fitted
memory term, which is large enough to fit (about 0.01 against a misfit of 0.6 mV).

10.2 The memory term cannot be fitted at mid-scale
--------------------------------------------------

At mid-scale the bits alternate strictly, so the previous DAC step and the present one
are always opposite and the memory term is not separable from the step gain. Fix: the
integrator is characterised at a quarter of full scale, with a bit pattern that holds
repeats and changes of both bits (10.5).

10.3 The agreement bench's header has no speed
----------------------------------------------

The model half of the agreement bench stopped on its first run because the block decks
took ``speed`` from the header, which the agreement bench (slow mode, no speed row) does
not set. Fix: each block deck writes its own speed line.

10.4 The planted CH fault is not caught by the SNDR row
-------------------------------------------------------

``tests/faults/ch_to_sum.patch`` returns CH to the summing node, so CDS no longer stores
the amplifier's error. In the sign-off run of a9d7fa2 the model bench's characterisation
fitted a CDS memory of −0.0047, which the parameter check refuses, so the bench stopped and
signoff did not count the row as failed. With the check relaxed on a copy, the model read
56.6 dB at typical in fast mode (56.8 dB without the fault) and an integrator offset of
−44.6 mV. A first-order loop's SNDR hardly depends on the integrator's leakage, so the
fault stays listed in ``signoff/pending`` until it is aimed at a row that sees the offset
or replaced by a slip that the model's figure shows.

10.5 The agreement row could not fail
-------------------------------------

The agreement bench characterised the integrator in a clocked closed-loop run at the DC
input of the transistor run that it was compared with, and fitted the two step sizes and
the offset to it, so the model's density reduced to the transistors' own and no model
parameter could move ``model_error``. Fix: one parameter set per corner and mode from
block runs with the loop open, made by the same code in the model and agreement benches.
The integrator runs for 17 cycles at a quarter of full scale with its clock, reference
and the comparator as its load, and its DAC cell is driven through a resistor by a bit
line that changes in the middle of p1. The bits come from an ideal first-order loop with
seeded dither (seed 154), which holds 8 changes and 7 repeats in the 15 fitted steps and
keeps the output within about 0.15 V of mid-supply. The fit takes the model's own
leakage and level-dependent step gain out of each step.

Three things had to be mended on the way. The amplifier input and the summing node float
at the operating point, so the first open-loop run started with the output at the rail,
where the steps were a third of their size; they now start from ``.ic`` values (the
input at which the amplifier's DC transfer gives mid-supply, and Vinv). The first p2
follows no p1, and its step lay 5.4 mV off the fit at typical, so the fit starts at the
second step. A pattern of 23 cycles took 65 s and 66 s of CPU at slow_cold, so the run
was cut to 17 cycles and every block deck ends just after its last read. The CPU time
depends on the load of the machine: the decks at typical took 41 s with fewer runs beside
them, while the agreement runs, made with the machine fully loaded, took 45.7 s to
65.1 s, two of them at slow_cold over a minute.

The transistors' and the model's ones over 256 cycles in slow mode, from ``signoff sim
signoff/fagusdelta.toml agreement --corner C --at dc_input=X`` (extracted core,
2026-12-23), are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - −0.8
     - −0.4
     - 0
     - 0.4
     - 0.8
   * - typical
     - 27 / 26
     - 78 / 78
     - 129 / 129
     - 180 / 181
     - 231 / 231
   * - slow_cold
     - 26 / 26
     - 77 / 77
     - 128 / 129
     - 179 / 180
     - 231 / 230
   * - fast_hot
     - 28 / 28
     - 79 / 79
     - 131 / 131
     - 182 / 181
     - 232 / 233

No point differs by more than one count (0.0039 against the 0.01 limit). In fast mode
(``make agreement-fast``'s runs; ±0.8 made one at a time, the inner three inputs
with ``--at dc_input=-0.4,0,0.4`` on 2026-12-23, extracted core) the counts, transistors
against model, were:

.. list-table::
   :header-rows: 1

   * - Corner
     - −0.8
     - −0.4
     - 0
     - 0.4
     - 0.8
   * - typical
     - 27 / 26
     - 78 / 78
     - 129 / 129
     - 180 / 181
     - 231 / 231
   * - slow_cold
     - 26 / 26
     - 78 / 78
     - 129 / 129
     - 180 / 180
     - 231 / 231
   * - fast_hot
     - 27 / 27
     - 78 / 79
     - 131 / 130
     - 181 / 181
     - 232 / 232

No fast-mode point differs by more than one count either (0.0039). The model's block runs
took 42.6 s to 79.3 s of CPU in these runs, three of them side by side with up to eight
other ngspice runs. With one
parameter broken, the recorded typical case (``tests/cases/model_typical_slow.toml``)
misses by 4 to 15 counts: the amplifier gain a twentieth of its own above 1, the offset
moved by 20 mV, the step gain four times its size, or either DAC level moved by 50 mV.

10.6 The CF fault is caught by the step bench
---------------------------------------------

``tests/faults/cf_one_unit.patch`` draws and writes CF as one unit, so CF equals CS and the
integrator's step is about four times the design's. On the cells of 2026-12-22 the model
bench on a patched copy fitted step gains of 0.50 to 0.69 (the steps reach the amplifier's
low-gain region) and read 44.9 dB at fast_hot in slow mode, so the fault was aimed at
sndr_slow. After the amplifier's switches and pull-up changed (12.4) the same runs read
51.4 dB, 51.5 dB and 50.3 dB in slow mode and 51.3 dB, 51.1 dB and 50.0 dB in fast mode at
typical, slow_cold and fast_hot, against 56.1 dB to 57.9 dB in slow mode without it
(``signoff sim signoff/fagusdelta.toml model --at speed=0`` and ``--at speed=1`` on a
patched copy and on the project, schematic, 2026-12-23). The fault still moves every SNDR
figure by about 6 dB, but no longer below the 50 dB limit, so sndr_slow no longer catches it.

The shortest row that does is settling_fast. With CF at one unit the feedback factor
falls and the step grows fourfold, and the step error at slow_cold in fast mode reads
1.508 % against the 1 % limit (``signoff sim signoff/fagusdelta.toml integrator_step
--corner slow_cold --at speed=1`` on the patched copy, extracted core) and 0.45 % without
it. The fault is aimed there. A negative CDS memory within two standard errors of zero is
taken as zero, because the faulted typical run fitted −0.0013 with a standard error of
0.0099 and the bench would otherwise have stopped.

11 Sign-off run time
====================

The clean-clone ``.ci/run`` of a9d7fa2 with an empty HOME (2026-12-22), with the drawn
core, the model, the decimator and its flow, took 71 minutes 18 seconds of wall time and
487 CPU minutes on this 8-core machine (the ``times`` of its shell). Two scratch runs (one
step bench and the plot runs) shared the machine during its first 15 minutes. The
specification rows took 3493 s, the planted faults 101 s and the integrator core's own
sign-off about 11 minutes. That is over the 40-minute aim; the slow-mode whole-circuit
runs on the extracted core (modulator and agreement, 20 runs of about 12 CPU minutes each
under full load) are the bulk, and their number is the lever.

12 The operating range
======================

12.1 The boosted gates were too low for a high Vinv
---------------------------------------------------

At fs, 0.8 V, 70 C the amplifier trips high, and Vinv sits at 0.575 V in fast mode and
0.662 V in slow mode. The 50 fF pump lifted the boosted node to only 1.14 V in mid-p1
against 25 fF of wiring on the pump and boosted nodes, and it sagged to 0.91 V by the end
of p1. The Vinv-node switches then had 0.3 V to 0.6 V of gate drive on a slow nfet, and the
top plate ended a fast-mode p1 24 mV to 92 mV below Vinv (section 8.1). Fix: 100 fF pump
capacitors, one array unit each, drawn above their clusters as before. The step bench at
fs 70 C in fast mode then read a step error of 0.009 %, a top-plate error of 0.002 mV and
an offset of 1.0 mV (``signoff sim signoff/crossings.toml integrator_step --corner fs_hot
--at speed=1``); at the three sign-off corners the step error stayed at 0.21 % or less
(``signoff sim signoff/integrator.toml integrator_step --corner typical,slow_cold,fast_hot
--at speed=0,1``), and DRC and LVS pass.

12.2 The comparator forgot its input in a slow-mode p2
------------------------------------------------------

The auto-zeroed preamplifier input pre_in floats through p2. At fs, 0.8 V, 70 C the
auto-zero transmission gate leaked enough to relax pre_in with a time constant near 8 us
toward 0.58 V, above the 0.56 V trip, and the far plates moved pre_in by only 0.38 of the
input. The whole modulator stuck at one in slow mode and made 54 wrong decisions in fast
mode. Fix: the auto-zero switch is a single lvt pfet whose gate a local copy of the
integrator's booster pumps to about 1.7 vdd outside p1, with a half-size dummy pumped the
other way, so it is off by more than 0.5 V whichever way pre_out swings; the far plates
grew from 10 fF to 30 fF, which raised the share to 0.88. pre_in then holds level through a
whole 25 us phase at fs 70 C, and the whole modulator there read a density error of 0.0195
in slow mode (before the boosters were mended).

Two intermediate forms failed on the way. With 30 fF plates the lvt far-plate short pair
conducted too little near mid-supply to finish before the join at slow_cold, and the join
kicked pre_in by about 50 mV (two wrong decisions at 320 kHz). The short's pfet, off in p1,
leaked about 0.1 uA from far_high at fs 70 C, and the drop across the long rail pfet moved
the threshold by about -2 mV (four wrong decisions in each mode). Fix for both: the short
is one nfet with a pumped gate and no pfet, and the input switches wait for it.

The dummy's pumped gate starts to fall before the switch's gate rises, so the cancellation
of the switch's charge depends on the corner: pre_in moves by +1.03 mV at fs 70 C and by
0.27 mV or less at the sign-off corners. The comparator bench still makes no wrong decision
at 2 mV or more at any corner or crossing.

12.3 The speed flip-flop flipped within one time step
-----------------------------------------------------

The first speed flip-flop was a static master-slave pair of clocked inverters. In the
speed-change run (``make speedchange``) its slave went high for 31 ns at two clock rises
with the pin low, on the first short step after a 246 ns step, before any phase had moved;
a rerun with another step sequence did not flip. A bistable that one step's error can push
past its balance point is exposed to this at any step. Fix: each stage holds its level as
charge on a 20 fF MIM node behind two transmission gates, and a weak clocked keeper drives
the node between the gates to the held level while they are open, so no loop is closed in
any phase (the comparator's hold of section 7.11). A form with standard-threshold gates and
no keeper held well (5.2 mV at fast_hot) but its pfet charged the held node to 90 % only
after 0.97 us at slow_cold, too slow for a 1.56 us fast-mode phase.

12.4 The disabled legs leaked through their pfet switches
---------------------------------------------------------

At the crossings the amplifier missed its 26 dB (section 8.1). In slow mode at fs, 0.8 V,
70 C the fifteen disabled legs drew 2.0 uA through their off lvt pfet source switches
(2.99 uA in all against 1.01 uA for one leg), which lifted the trip point to 0.662 V. What
was left, in fast mode there and at ff, 0.8 V, 70 C, lay at the top of the output range,
where the L 0.8 pull-up's output conductance was 1.3 uS against 0.18 uS for the nfet (one
leg, fs 70 C, fast mode). Three attempts were recorded: standard-threshold pfet switches
alone (25.61 dB worst); those with the pull-up at L 1 (26.65 dB, but a step error of
0.63 % at slow_cold in fast mode); and the same with the switches at L 0.25, kept. The
amplifier, the replica and the drawing changed together, and the leg pitch grew to 5 um.
With standard-threshold switches the slow-mode current is a sixteenth of the fast-mode
current at every corner. The worst gain is now 26.63 dB over the seven crossings and
28.38 dB over the sign-off corners (schematic, ``signoff sim signoff/crossings.toml amp``
and ``signoff sim signoff/fagusdelta.toml amp``, both modes). The price is speed: the p2
crossover at slow_cold fell from 80.9 kHz to 55.6 kHz (slow mode) and from 1.20 MHz to
840 kHz (fast mode), and the step error there rose from 0.075 % and 0.065 % to 0.26 % and
0.45 % on the extracted core. Power at typical fell to 0.449 uW and 5.54 uW. The loop bench
still carries the extracted wiring of the narrower drawing as its lumped loads.

12.5 A bistable turned a decided bit within one time step
---------------------------------------------------------

With the largest step at a hundredth of the period, at typical in slow mode, one decision
at +17.3 mV still came out wrong after the comparator of 12.2 (``signoff sim
signoff/fagusdelta.toml modulator --corner typical --at speed=0 --at steps=100``). With the
comparator's nodes saved, the solver took one 6 ns step at the fall of p2 after steps of
500 ns, with point-to-point ringing on pre_in. In that step, before p1 rose, the NOR pair
that held the far plates' park and join state through the non-overlap gap flipped to park;
the far plates went to the rails while pre_in floated, pre_out rose, and the regenerative
latch, its feedback just closed and the copy already off, flipped in the same step. Moving
the copy stage's enables beside the latch, the fix that the race of C7 first suggested, had
left these two bistables in place. Fix: every far-plate gate follows one phase line, so no
state is held through a gap; the regenerative latch is gone, and the decision is taken as
charge at the fall of p2e from the preamplifier, a clocked copy of it and an inverter, and
passed to the hold in p1. The same run then decided every bit right at a two-hundredth, a
hundredth and a fiftieth of the period, with 161 ones in each.

The comparator bench over eight fixed-seed mismatch samples at typical, both modes, made no
wrong decision at 2 mV or more in any of the sixteen runs; the worst sample's margin was
10.2 times the edge spread (a scratch configuration with a row of eight samples on the
comparator bench's errors, 2026-12-23). At fs, 0.8 V, 70 C the bench decides both 1 mV
inputs wrong and every larger one right, with a margin 6.7 times the spread.

12.6 Leaky switches made latches around the held decision
---------------------------------------------------------

In the clean-clone run of f9458d7 three agreement runs at fast_hot in slow mode (dc_input
0, 0.4 and 0.8) stopped on bits that changed within the p2 that used them. The modulator
bench repeats the case (``signoff sim signoff/fagusdelta.toml modulator --corner fast_hot
--at speed=0 --at dc_input=0``, extracted core, a fiftieth of the period): four bits turned
4 to 21 us into p2, and the density error read 0.0234. With the comparator's nodes saved,
held, mid, bit and the integrator output all moved within one 0.9 us solver step across the
comparator's mid-p2 swing, and the same deck at a two-hundredth of the period turned none.
Gear integration at a fiftieth turned three, and at a hundredth of the period the same cell
turned none at dc_input 0, 0.4 and 0.8.

Cause: the lvt hold pair between mid and held conducts its leakage over the thermal voltage
when its drain and source sit together, some hundreds of nanosiemens at fast_hot. With the
keeper driving mid from the bit, held, bit, keeper and switch made a latch whose only
inertia was the 20 fF hold capacitor, and a step of a microsecond lets the solver settle it
on the other side. The take switch around taken and take_mid had the same form. Attempts:

1. The keeper moved from mid onto held. The same run turned 18 bits, now 50 to 130 ns into
   p2, since a stronger keeper only deepens the latch.
2. Standard-threshold hold and take pairs, unpumped. No bit turned at fast_hot (130 ones,
   density error 0.0078), but at slow_cold in fast mode the bit came later than an eighth of
   the period after p2 in 15 of the comparator bench's decisions.
3. Each pair replaced by one standard-threshold nfet with its gate pumped by a
   comparator_booster in p1 (hold) and in p2e (take), kept. No bit turned at fast_hot in
   slow mode at a fiftieth of the period (130 ones, 0.0078), slow_cold in fast mode read 160
   ones at a quarter of full scale (density error 0), and the comparator bench at slow_cold
   and fast_hot in both modes made no wrong decision, with the bit 64 ns after p2 at
   slow_cold and margins 18.3 times the edge spread or more. The two boosters add 0.08 uA
   at fast_hot.

The mismatch runs of 12.5 were repeated on this cell with the ps tie of 12.7 in the
amplifier (the comparator bench over eight fixed-seed mismatch samples at typical in each
mode, a scratch configuration with one row on its errors, 2026-12-23): no wrong decision
at 2 mV or more in any of the sixteen runs, and the worst sample's margin 10.5 times the
edge spread in both modes (sample 5). One sample decided both 1 mV inputs wrong in each
mode, which the row does not count. The take now closes with p2eb, a stage before p2e,
which the bench's take margin (taken from p2e) does not credit.

12.7 The off legs' pull-up sources lagged the output
----------------------------------------------------

In the clean-clone run of f9458d7 the step error at fast_hot in slow mode read 1.023 % on
the extracted core (1.0096 % on the core alone). The error lay in p2 itself (p2 residual
1.006 %): over a stretched p2 the output crept by 0.8 mV between 25 us and 75 us, with a
time constant near 30 us. In slow mode the source node of each off leg's pull-up (ps)
floats between its standard-threshold switch and the pull-up, whose Vsg is negative after a
falling step, so ps followed the output only with a long tail. At fast_hot it still lagged
by 38 mV at the end of p2, and its coupling of about 0.5 fF a leg to the gate, two thirds of
it drawn wiring, took charge from the gate node. Rising steps settle within 10 us, which is
why a schematic run that happened to see a rising step showed little.

Attempts, on a copy of the step deck with the extracted netlist edited (creep of the output
over the last 15 us of a stretched p2 after a 92 mV falling step, 0.80 mV to 0.84 mV
before): a pull-up at L 0.9 gave 0.78 mV; the gate-to-ps wiring removed from the extraction
gave 0.28 mV; the pfet switch moved to the drain side gave 0.034 mV but would starve the
leg at 0.8 V; a standard-threshold 0.42/0.15 pfet that ties ps to the output while its leg
is off gave 0.024 mV and was kept. A low-threshold tie at L 0.35 lowered the gain at fs,
0.8 V, 70 C to 25.0 dB. The tie went into the amplifier, the replica and the drawing.

With the tie the step error reads 0.0589 % and 0.0051 % at typical, 0.501 % and 0.471 % at
slow_cold, and 0.0687 % and 0.0138 % at fast_hot (slow and fast mode, ``signoff sim
signoff/fagusdelta.toml integrator_step --corner typical,slow_cold,fast_hot --at
speed=0,1``, extracted core), and 0.0734 % at fast_hot in slow mode with the largest step
halved. At slow_cold in slow mode it rose from 0.22 %, because the tied nodes now load the
output. The gain is unchanged (28.37 dB worst at the sign-off corners, 26.63 dB at the
crossings, schematic), and so are the loop margins and the crowbar current. The loop bench
still carries the lumped wiring of the earlier drawing, without the added output track and
ties.

13 Sign-off run time with the present cells
===========================================

The whole-circuit decks step at most a hundredth of the period: a fiftieth moved the
integrator output at the decision edges by 1.08 mV against a hundredth at slow_cold in slow
mode (``make stepcheck``, 2026-12-23, with the comparator of 12.5), over the 0.5 mV allowed.

A hundredth against its four-times-finer step was run on the present cells (``make
stepcheck CORNER=typical`` and ``CORNER=slow_cold``, both modes, a quarter of full scale,
2026-12-23, extracted core). Each run makes a hundredth, a two-hundredth and a
four-hundredth of the period:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Points a cycle (1/100, 1/200, 1/400)
     - Ones (256 cycles)
     - Wrong or unheld decisions
     - Edge difference, 1/100 against 1/400
   * - typical, slow
     - 209.8, 308.8, 505.0
     - 160 in each
     - none in any run
     - 0.202 mV
   * - typical, fast
     - 197.7, 291.7, 482.0
     - 161 in each
     - none in any run
     - 0.107 mV
   * - slow_cold, slow
     - 211.2, 310.4, 505.9
     - 160 in each
     - none in any run
     - 0.467 mV
   * - slow_cold, fast
     - 193.2, 282.8, 465.3
     - 160 in each
     - none in any run
     - 0.088 mV

Both measures of R12 are met at a hundredth: the density is the same and the output at
the first 64 decision edges stays within 0.5 mV of the four-hundredth, and no run at the
chosen step or at half of it fails the decision check. The slow_cold slow-mode figure,
0.467 mV, is close to its bound. The 1/100 runs took about 9 minutes of wall time each
with eleven ngspice runs on the eight cores, the 1/400 runs about 16 minutes.

The integrator step bench keeps its own largest step, a five-hundredth of the period.
At slow_cold in slow mode (``signoff sim signoff/integrator.toml integrator_step
--corner slow_cold --at speed=0`` on scratch copies whose only change was that step,
2026-12-23) the step error read 0.590 % at a hundredth, 0.613 % at a two-hundredth,
0.532 % at a five-hundredth and 0.533 % at a thousandth, and the p2 residual 0.391 %,
0.576 %, 0.478 % and 0.471 %. The figure moves by 0.08 % between a two-hundredth and a
five-hundredth but by 0.001 % when a five-hundredth is halved, so only the five-hundredth
is a result; the hundredth would have saved about two fifths of the bench's time.

The clean-clone ``.ci/run`` of 9fa06cc with an empty HOME (2026-12-23) took 6217 s of wall
time and 513 CPU minutes on this 8-core machine, with the step bench at seven crossings
beside it, lowered in priority, for its first 30 minutes. The crossings' configuration
ended in SIGNOFF PASS (rows 1666 s), the drawn core's in SIGNOFF PASS (rows 4414 s), and the
modulator's in SIGNOFF OPEN on the listed CH fault alone (27 rows 4631 s, faults 1572 s).
That is far over the 30-minute aim. The remainder is made of the slow-mode whole-circuit
runs on the extracted core (15 agreement, 8 mismatch and 6 density and step runs of 10 to
20 CPU minutes each), the step benches of the modulator's and the drawn core's
configurations, the comparator bench of the crossings' configuration, and the planted
faults run one corner after another. None can be dropped without a row, so the
lever left is the step, which R12 holds at a hundredth for the whole-circuit decks and
at a five-hundredth for the step bench.

The clean-clone ``.ci/run`` of 3fd0263 with an empty HOME (2026-12-23, the same circuits
and benches as 9fa06cc, with three comparator runs of ``signoff sim`` beside it for its
first 12 minutes) took 7395 s (123 minutes) of wall time and 659 CPU minutes (the
``time`` of its shell), over CI's 120 minutes. Its figures equal those of 9fa06cc. The
crossings' configuration ended in SIGNOFF PASS after 36 minutes (rows 2184 s), the drawn
core's in SIGNOFF PASS after 80 minutes (rows 4795 s on one core), and the modulator's in
SIGNOFF OPEN on the CH fault alone: its 27 rows took 5375 s on six cores and its four
faults 1998 s, of which the CF fault's three step runs (about 11 minutes each at typical and
fast_hot, the latter started only when the slow_cold one ended) were the tail, with most
cores idle. The step benches ran 12 to 17 minutes each under that load (from their run
folders' times), at 194 to 211 time points a cycle in the whole-circuit decks
(``make stepcheck`` at a hundredth). ``.ci/run`` now gives the modulator's configuration
every core, so that its rows and faults can use the cores that the other two leave when
they end; that change of job counts came after this run and has been started from a clean
clone (ten ngspice runs on the eight cores) but not run to its end.


14 Sign-off run time with the rebuilt benches
=============================================

14.1 Where the whole-circuit runs start
---------------------------------------

The modulator, agreement and long-record decks set the integrator output and the summing
node to mid-supply at the start (``.ic``), so CF starts empty and the output starts within
about 0.3 V of its working range. From the rail the output took about eleven cycles to
reach its range at typical and a quarter of full scale, and at +0.8 of full scale in fast
mode it was still at 0.497 V at cycle 23, so the 32-cycle warm-up had little to spare.
From the initial condition, 16-cycle runs at typical, slow_cold and fast_hot, both modes,
at ±0.8 of full scale, put the output in its working band within one or two cycles, and
within seven at slow_cold at +0.8 of full scale, the slowest case. The decks now count from
cycle 16 (``measure.WARM_CYCLES``), 272 cycles a run against 288, and the model skips the
same 16 cycles in the agreement bench.

14.2 The largest step
---------------------

In fast mode the whole-circuit decks step at most a fiftieth of the period, in slow mode a
hundredth. ``make stepcheck CORNER=typical,slow_cold`` at a quarter of full scale on the
present cells (single-finger legs, 14.5, extracted core, 2026-12-24) read:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Points a cycle (step, half, quarter)
     - Ones density (256 cycles)
     - Wrong or unheld decisions
     - Edge difference, step against quarter
   * - typical, slow (1/100)
     - 209.8, 308.8, 504.9
     - 0.62891 in each
     - none in any run
     - 0.189 mV
   * - typical, fast (1/50)
     - 153.5, 198.1, 291.6
     - 0.62891 in each
     - none in any run
     - 0.082 mV
   * - slow_cold, slow (1/100)
     - 211.1, 310.5, 505.9
     - 0.62891 in each
     - none in any run
     - 0.477 mV
   * - slow_cold, fast (1/50)
     - 151.5, 193.3, 282.9
     - 0.62891 in each
     - none in any run
     - 0.328 mV

The same runs in fast mode with the twelve-device legs read edge differences of 0.054 mV
and 0.255 mV.

Both measures of R12 hold. Slow mode keeps a hundredth, since a fiftieth moved the edges
at slow_cold by 0.83 mV on the twelve-device legs. A 40-cycle profile at typical in fast mode (``rusage all``)
took 6141 accepted and 1429 rejected points and 38,180 iterations in 47.2 s at a fiftieth,
against 7916, 1413, 43,525 and 61.8 s at a hundredth, so the fiftieth saves about a quarter
of a fast-mode run.

``.option bypass=1``, which skips the evaluation of devices whose terminal voltages have
not moved, cut the device evaluation time by 38 % in the same profile, but the output at
the decision edges drifted steadily away from the run without it, to 2.65 mV after 40
edges, against the 0.5 mV that R12 allows. It is not used.

The model's integrator characterisation deck was tried at a hundredth of the period in
place of a two-hundredth. It saved only about 13 % of its CPU time and moved the fitted
offset by 0.16 mV to 0.28 mV, so it keeps the finer step.

The Vinv start-up bench had no largest step and took at least a thousand points a cycle.
At a hundredth of the period it takes about 211 points a cycle and reads the same cycle
counts as before (1 and 2 at typical, 1 and 3 at slow_cold, 1 and 2 at fast_hot, slow and
fast mode).

14.3 The step bench
-------------------

The step bench started the whole modulator from power-up and ran six transients of 33
cycles at a five-hundredth of the period. It now starts with the amplifier input and the
summing node at the operating point's Vinv, warms up for six cycles at the coarse step and
forces the fine step only from cycle 6 on, with the corners of a dummy PWL source into a
resistor. Up to a stretch, the normal and stretched runs take the same time points, and
the bench checks that they agree there to 100 nV. The two cycles read follow each other and
are chosen so that the DAC levels before them differ.

The comparison below was run on the extracted core with the twelve-device legs (``signoff
sim signoff/fagusdelta.toml integrator_step``, 2026-12-24). The old bench is the one of
802abae. The new bench was also run on a scratch copy started from power-up and reading
cycles 30 and 31, as the old bench did, to compare like states, and with its fine step
halved. The step error is given in percent.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Old bench
     - New bench, old states
     - New bench
     - New bench, step halved
   * - slow_cold, slow
     - 0.5322
     - 0.5335
     - 0.4739
     - 0.4739
   * - slow_cold, fast
     - 0.4835
     - 0.4842
     - 0.4755
     - 0.4756
   * - fast_hot, slow
     - 0.0803
     - 0.0734
     - 0.0727
     - 0.0725
   * - fast_hot, fast
     - 0.0113
     - 0.0044
     - 0.0044
     - 0.0044
   * - typical, slow
     - 0.0640
     - not run
     - 0.1545
     - not run
   * - typical, fast
     - 0.0042
     - not run
     - 0.0020
     - not run

In like states the new bench reads the old figures at slow_cold within 0.0013, about the
0.001 that halving the old bench's step made there (13). At fast_hot the two benches
differ case by case by up to 0.018 in either direction (0.0416 against 0.0593 for the same
rising step in slow mode, 0.0113 against 0.0034 in fast mode), more than halving either
bench's step moves the figure (0.0047 for the old, 0.0002 for the new). The corners of the dummy source restart the integration
with a backward-Euler step, which damps the trapezoidal ringing that the old bench carried
between clock edges; that this is the whole of the difference was not run down. The
figures there are a thirteenth and a ninetieth of the limit.

From its own start the new bench reads other states of the loop, so its figure differs
from the old one by more than the step tolerance: the step error depends on the level
and the history of the step, from 0.0006 % to 0.5335 % among the cases read at slow_cold in
slow mode. Among the cases that follow a change of DAC level the two starts read the same
band at slow_cold (0.41 % to 0.53 %). At typical in slow mode the new start reads one step
(0.432 V to 0.348 V) at 0.1545 %, higher than any case of the old bench. The figure is the
worst of four cases in either bench, not the worst over the loop's states.

The new bench took 160 s to 295 s of wall time a run with eight to ten runs on the eight
cores, against 896 s to 957 s for the old bench beside it. Under the CF fault it reads
1.772 % at slow_cold in fast mode (1.508 % on the old bench), so settling_fast still catches
that fault. With the single-finger legs the clean-clone run of 34b97f7 read 0.5148 % and
0.462 % at slow_cold without the fault and 1.982 % in fast mode with it.

14.4 The planted faults on the rows that catch them
---------------------------------------------------

CH returned to the summing node (``tests/faults/ch_to_sum.patch``) loses the CDS, which
shows as an offset. On the whole modulator at typical in fast mode, a quarter of full
scale, the patched copy counts 171 ones against 160 (density error 0.043 against 0.02), so
the fault is aimed at density_fast. Its SNDR moves by 0.2 dB only (10.4).

The model now runs with any CDS memory whose magnitude is below half the step gain, a
negative one among them, and refuses only values it cannot use, so the rule of 10.6 that
took a small negative memory as zero is gone. Under the CF fault the model bench in slow
mode (``signoff sim signoff/fagusdelta.toml model --at speed=0`` on a patched copy,
extracted core, 2026-12-24) read 52.22 dB at typical, 49.04 dB at slow_cold and 53.04 dB at
fast_hot with the twelve-device legs, the lowest of four records each; at fast_hot the
characterisation measured a memory of −0.0249, which the model used. The CF patch was
planted a second time (``cf_one_unit_model``) and aimed at sndr_slow. With the
single-finger legs (14.5) the clean-clone run of be46bde read 55.26 dB, 51.32 dB and
55.68 dB in slow mode under the fault, so sndr_slow no longer caught it and the run ended
in SIGNOFF FAIL. In fast mode the same patched copy reads 53.01 dB at typical, 53.23 dB at
slow_cold and 49.73 dB at fast_hot (memory −0.0135), against 57.34 dB, 55.97 dB and
57.82 dB without the fault (``--at speed=1``, 2026-12-24). The second entry is now aimed at
sndr_fast, which it fails at fast_hot by 0.27 dB, and is the circuit fault caught on a
model row. The first entry stays aimed at settling_fast.

14.5 Single-finger legs
-----------------------

The two 16-leg arrays set most of a whole-circuit run's cost, since the cost goes with
devices times iterations. Each leg of the amplifier and of the replica was written finger
by finger, twelve devices. It is now six: the nfet (1.8/0.8), the pull-up (5.4/1), the nfet
switch (3/0.15) as one finger each, the pfet switch (9/0.25) as two fingers around a shared
ps strip, and the ps tie, in the schematic, the replica and the drawing alike. The pull-up
as one 5.4 µm finger falls in another bin and is weaker than three 1.8 µm fingers, so the
nfet was widened from 0.9 µm to 1.8 µm. The trip point moved 29 mV to 41 mV lower and the
gain rose at every corner and crossing (``signoff sim`` of ``amp`` at the sign-off corners
and five crossings, both modes, schematic, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - Vinv, twelve devices
     - Vinv, six devices
     - Gain, twelve devices
     - Gain, six devices
   * - typical
     - 0.4765 V
     - 0.4441 V
     - 31.29 dB
     - 31.98 dB
   * - slow_cold
     - 0.4184 V
     - 0.3896 V
     - 30.99 dB
     - 31.70 dB
   * - fast_hot
     - 0.5426 V
     - 0.5021 V
     - 28.37 dB
     - 30.04 dB
   * - fs_hot
     - 0.5606 V
     - 0.5199 V
     - 26.63 dB
     - 28.19 dB

The margin at fs, 0.8 V, 70 °C grew from 0.63 dB to 2.19 dB. The drawn core passes DRC,
LVS and extraction and grew from 11651 µm² to 11789 µm². On the extracted core the worst
step error is 0.515 % (slow_cold, slow mode), Vinv starts in 1 to 3 cycles, the density
error at a quarter of full scale is at most 0.0078 at the sign-off corners and 0.0195 at
fs_hot, every decision passed its check, and power at typical is 0.457 µW and 5.74 µW
(``signoff sim signoff/fagusdelta.toml`` of ``integrator_step``, ``vinv_startup`` and
``modulator`` at the three corners in both modes, and of ``modulator`` at fs_hot in
``signoff/crossings.toml``, 2026-12-24). The loop bench's lumped wiring was taken from the
new extraction (gate 81 fF, out 149 fF, sum 37 fF), and the worst integrator phase margin
reads 80.6°, the Vinv loop's 86.6° (fast_hot, fast mode).

A 40-cycle profile at typical in fast mode (``rusage all``) took the same 6150 accepted
points and 37,887 iterations with 477 transistors against 669, and 2594 equations against
3554. Its CPU time fell by 29 % when the two runs ran side by side, and by 55 % in a first
pair under uneven load, so about 30 % is the saving to expect.

With the largest step changed on scratch copies of the modulator deck, the density at
fs_hot counted 165, 164 and 164 ones at a hundredth, a two-hundredth and a four-hundredth
in slow mode, and 164, 163 and 163 at a fiftieth, a hundredth and a two-hundredth in fast
mode. The runs at the sign-off steps there part from the finer ones in the first cycles,
where the output stands at the top rail, and in slow mode the output at the later
decision edges then differs from the finer runs by 17 mV to 98 mV, up to about one
integrator step. With the twelve-device legs the same slow-mode runs agreed within
0.12 mV, while in fast mode the fiftieth already parted from the finer runs. The density
stays within one count of the finer runs and within its limit, and no decision failed its
check. Why the start from the rail parts the runs was not run down. The fs_hot runs are
outside R12's check, which ``make stepcheck`` makes at typical and slow_cold.

14.6 The model against a long transistor record
-----------------------------------------------

``make long-record`` runs the whole modulator on the extracted core at typical in fast
mode with a -6 dBFS sine of exactly 8 periods in 4096 counted cycles (625 Hz), after a
32-cycle warm-up from mid-supply, and reads the bitstream under a Hann window (tone lobe of
seven bins, band bins 3 to 18). The noiseless model, with its parameters from the same
corner's open-loop block runs, runs on the sine's values at the instants where CS holds
the input, once from mid-supply at power-up and once from the integrator output that the
transistors had at the first counted cycle. Its spread over 32 tone phases is printed
beside them. It was run on the cells of f29d245, with the twelve-device legs, at a
fiftieth of the period (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Record
     - SNDR
     - Ones
   * - Transistors
     - 59.41 dB
     - 2065
   * - Model, same phase, from power-up
     - 56.12 dB
     - 2067
   * - Model, same phase, from the transistors' start state
     - 55.67 dB (55.67 dB and 56.87 dB with that state 1 mV lower and higher)
     - 2067
   * - Model over 32 tone phases
     - 54.70 dB to 62.77 dB (median 57.77 dB)
     - not printed

The model reads 3.3 dB below the transistors at the same phase, not above them, so the
SNDR rows that rest on it are not optimistic here, and no missing term was sought. Started
from the transistors' own state the model's bits first differ at counted cycle 48. A
first-order loop on a slow sine is tonal, and a millivolt in its state moves the record by
about a decibel, so the 3.3 dB lies within the model's own spread over tone phases and
start states. Every one of the 4127 decisions passed its check. The transient took
8163 CPU seconds at 153.8 points a cycle with other runs on the machine, and the
characterisation 74 s. The record was not run again with the single-finger legs (14.5).

14.7 The clean-clone run
------------------------

The clean-clone ``.ci/run`` of 34b97f7 with an empty HOME (2026-12-24, nothing else on the
machine) took 3002 s (50.0 minutes) of wall time and 286.3 CPU minutes on the eight cores,
and every configuration ended in SIGNOFF PASS. The run before it, of be46bde, took 3852 s
and 359.0 CPU minutes with the long record (14.6) running beside it, and ended in
SIGNOFF FAIL because the CF fault's model entry, then aimed at sndr_slow, was no longer
caught with the single-finger legs (14.4). The times of the run of 34b97f7 are listed
below.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
   * - Drawn core (DRC, LVS, extraction, step rows, LVS fault), two jobs
     - 540 s for its rows
   * - Crossings (modulator and comparator at fs, 0.8 V, 70 °C), four jobs
     - 653 s
   * - Modulator configuration, 27 rows, eight jobs
     - 2145 s
   * - Modulator configuration, six planted faults
     - 836 s

The whole-circuit decks took 209.8 and 211.1 points a cycle in slow mode and 153.4 and
151.5 in fast mode (typical and slow_cold, a quarter of full scale, rows of modulator.txt
over 272 cycles). The five longest single runs, in wall time with the other runs beside
them, were the modulator at fs, 0.8 V, 70 °C in slow mode (651 s), the CH fault's modulator
run at typical in fast mode (577 s), the modulator at fs, 0.8 V, 70 °C in fast mode
(546 s), and the modulator in slow mode at slow_cold (535 s) and typical (532 s).

Against the run of 3fd0263 (7395 s and 659 CPU minutes) the levers saved as follows, each
measured on its own as given in this section: the start from mid-supply cut every
whole-circuit run from 288 to 272 cycles (6 %); the fiftieth of the period cut a fast-mode
run by about a quarter; the largest step cut the Vinv start-up bench from at least a
thousand points a cycle to about 211; the rebuilt step bench ran three to five times
faster; the single-finger legs cut a whole-circuit run by about 30 %; and the job counts
let the drawn core's rows end in 540 s instead of 4795 s and the crossings' in 653 s
instead of 2184 s.

The run is still over the aim of 30 minutes and 200 CPU minutes. The modulator
configuration's rows set the wall time, and 26 slow-mode whole-circuit runs (15 agreement
runs and 11 density runs, 8 of them mismatch samples) are most of its CPU time. The faults
follow the rows, and signoff runs the CH fault's three corners two at a time, so its last
run (516 s) runs with most cores idle. The comparator's rebuild with fewer devices (S4) is
the next lever; none of the rows, samples or faults can be dropped.
