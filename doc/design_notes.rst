==========================
fagusdelta design notes
==========================

Each entry is a design failure met while building the first transistor-level cut, with
its cause and its fix. Figures come from schematic simulation in ngspice with the kit's
models, from scratch runs of the named bench at the named corner.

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
and the leg current at the same gain, and improves the p1 margin.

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

3 Benches
=========

3.1 The loop bench read a phase margin of 272 degrees
-----------------------------------------------------

The current-injection ratio was taken with the wrong sign, so the loop gain's phase rose
with frequency. Fix: with the voltage ratio Tv = -vx/vy and the current ratio
Ti = ix/iy (both currents leaving the injection node, x on the amplifier side), a driver
of gain a into a load of relative impedance r gives Tv = a + r and Ti = (1 + a)/r, and
Middlebrook's formula returns a/(1 + r). A unit test holds that identity.

3.2 The DC-bias inductors disturbed the low end of the sweep
------------------------------------------------------------

With 1 GH inductors the loop gain at 1 Hz was set by the inductor path. Fix: 1e15 H and
a sweep from 100 Hz.

4 Simulation
============

4.1 Whole-circuit runs took 38 minutes in slow mode
---------------------------------------------------

The first modulator bench asked for 20 ns print steps, and ngspice takes the smaller of
the print step and a fiftieth of the run as its largest internal step. In slow mode that
forced 2,500 steps a clock cycle, and ten cycles took 79 s (38 minutes for 288). Fix: the
step is tied to the clock period in every whole-circuit deck.

4.2 Coarse steps flipped the comparator's hold latch
----------------------------------------------------

With a largest step of a fiftieth or a hundredth of the period, 288-cycle runs at
mid-scale showed runs of four or five equal bits and 0011 patterns, which a working
first-order loop cannot make, and the density error moved between 0.02 and 0.07 from one
step setting to the next. A run with 3 ns steps held the hold latch through every p2, and
its output steps give a density of 0.5025 at mid-scale. ngspice's default truncation
tolerance (trtol = 7) lets a step straddle the internal clock edges. Fix: trtol = 1 for
every simulation, set once in the sign-off configuration; 60-cycle runs with it then gave
the same output steps as the 3 ns run (implied density 0.5026).
