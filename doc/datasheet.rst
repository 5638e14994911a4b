=======================
fagusdelta datasheet
=======================

1 Description
=============

fagusdelta is a single-ended first-order switched-capacitor delta-sigma modulator in
SKY130 for an always-on sensor channel, with a sinc² decimator. It runs from 0.8 V to
0.9 V over 0 °C to 70 °C. The input is ratiometric: full scale is ±VDD/2 about VDD/2, so
the ideal ones-density is vin/VDD. The bitstream and its clock are level-shifted into a
1.8 V domain, where the decimator delivers a 15-bit word 16384·D every 128 bits.

The integrator is a correlated-double-sampling (CDS) integrator around an inverter
amplifier of sixteen identical legs of low-threshold devices in weak inversion. In p1,
CS samples vin against Vinv while CT closes the amplifier round its own output and CH
stores the amplifier's input error. In p2, CH sits in series with the amplifier input, so
that error cancels, and CS moves its charge into CF, which has no switch in series. The
switches at the Vinv nodes are minimum nfets on a boosted clock made from vdd inside the
integrator. A speed pin selects one amplifier leg at a 20 kHz clock or sixteen legs at
320 kHz. The integrator core (amplifier, switches, boosters and MIM array) is drawn, and
every whole-circuit figure below is simulated on its extracted netlist.

2 Block diagram
===============

The blocks and their connections are shown below.

::

             vdd domain (0.8 V to 0.9 V)                                 vdd_logic domain (1.8 V)
   vin ─R─► integrator ──out──► comparator ──bit──┬──► level_shifter ──bit_logic──► decimator ──► data[14:0]
            │  ▲   ▲  (inverter_amp, CS CF CT CH)  │                                   ▲  (sinc², OSR 128)  valid
            │  │   └──dac◄── dac ◄─────────────────┘                                   │
            │  └──vinv◄── vinv_ref                                                     │
   clk ─R─► clock_gen ──p1 p2 (and early, inverted copies)──► integrator, comparator   │
            └─────────────────────────────────────────────► level_shifter ──clk_logic─┘
   speed ─► speed_latch ──► inverter_amp, vinv_ref (legs 2 to 16)  rst_n, speed_logic ─► decimator

3 Pins
======

The pins of the modulator (``cells/modulator.spice``) and of the decimator
(``rtl/decimator.sv``) are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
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
     - 0 for one amplifier leg, 1 for sixteen, taken at the start of each p1
   * - bit_logic, clk_logic
     - vdd_logic
     - out
     - Bitstream and clock, level-shifted; bit_logic is read on the falling edge of clk_logic
   * - rst_n
     - vdd_logic
     - in
     - Decimator reset, active low; asserted asynchronously, released after three falling edges
   * - speed_logic
     - vdd_logic
     - in
     - Copy of speed in the 1.8 V domain, through a two-stage synchroniser; a change restarts the filter
   * - data[14:0]
     - vdd_logic
     - out
     - 16384·D, held from one strobe to the next
   * - valid
     - vdd_logic
     - out
     - One-cycle strobe every 128 bits, low after a start until the filter holds 255 bits

4 Operating conditions
======================

The speed pin selects one of the two modes below. A flip-flop (``speed_latch``) follows
the pin during p2 and passes it to the amplifier and the reference at the rise of p1e, so
a change takes effect at the start of the next p1 and the new trip point is stored on CH
before it is used. The decimator's words are not valid until a full history has passed
in the new mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - speed
     - Clock
     - Amplifier and reference legs
     - Band (OSR 128)
     - Test tone
   * - Slow
     - 0
     - 20 kHz
     - 1
     - 78.125 Hz
     - 39.0625 Hz
   * - Fast
     - 1
     - 320 kHz
     - 16
     - 1.25 kHz
     - 625 Hz

The sign-off corners are listed below. Every whole-circuit bench feeds vin through
10 kΩ and clk through 1 kΩ with 5 ns edges, and loads bit_logic with a
sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 0.85 V
     - 27 °C
     - nominal
   * - slow_cold
     - ss
     - 0.80 V
     - 0 °C
     - high
   * - fast_hot
     - ff
     - 0.90 V
     - 70 °C
     - low

5 Blocks
========

Each analog block is one hand-written subcircuit in ``cells/``, with the reason for each
size beside the device. The main sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - inverter_amp
     - 16 legs, each nfet_01v8_lvt 1.8/0.8 um and pfet_01v8_lvt 5.4/1 um, both in one
       finger, with source switches (nfet_01v8_lvt 3/0.15 um, pfet_01v8 9/0.25 um in two
       fingers); leg 1 always on. The nfet's L of 0.8 um sets gm per unit of gate
       capacitance for the slow_cold time constant, and the pfet's L of 1 um the gain at
       the top of the output range at 0.8 V and 70 C (``doc/plots/gmid_tables.png``,
       made by ``benches/gmid/gmid_tables.py``). The standard-threshold pfet switches
       keep the fifteen disabled legs from leaking in slow mode.
   * - integrator
     - CS 100 fF, CF 400 fF, CH = CT = 400 fF, all cap_mim_m3_1 units of 100 fF in a
       common-centroid block inside a ring of dummies. Input and DAC switches are
       transmission gates of 20/0.15 um and 28/0.5 um in 2 um fingers. The four switches
       at Vinv nodes are minimum nfets driven by a boosted clock from a 100 fF pump on
       vdd. The switched-capacitor network is its own subcircuit beside the amplifier.
   * - vinv_ref
     - 16 replica legs, finger for finger the amplifier's devices and switched like
       them, and a 1 pF hold capacitor.
   * - comparator
     - Auto-zeroed inverter preamplifier whose input capacitor pair samples VDD/2 from two
       equal 30 fF MIM units; the auto-zero switch and the far-plate short have gates
       pumped from vdd, so the preamplifier input holds through a 25 us phase. A clocked
       copy of the preamplifier and an inverter follow it through p2, the decision is
       taken as charge at the fall of p2e, and a hold passes it to the bit in p1 only. No
       state is held in a bistable loop.
   * - speed_latch
     - Two stages, each two transmission gates onto a 20 fF MIM node with a keeper
       between them, sampling the pin in p2 and passing it on at the rise of p1e.
   * - dac
     - Two inverters; the second drives the CS bottom plate.
   * - clock_gen
     - Cross-coupled NAND non-overlap generator, delay stages of L 2 um, early and late
       taps, two-stage drivers.
   * - level_shifter
     - Cross-coupled 1.8 V pfets (0.42/2 um) with nfet_01v8_lvt pull-downs (2/0.25 um);
       two instances carry bit and clk.
   * - decimator
     - Two 15-bit integrators at the bit rate, a 7-bit decimation counter and two 15-bit
       combs at the output rate, on sky130_fd_sc_hd, every register on the falling edge
       of clk_logic.

The drawn integrator core (``layout/integrator.py``) measures 105.6 um by 109.8 um
(11 592 um², the bounding box of the GDS that ``make layout`` writes) and is shown in
section 11.

6 Specification
===============

The table below is that of the clean-clone sign-off run of 34b97f7 (``.ci/run``,
2026-12-24), on the present cells.

.. include:: results.rst

7 Power
=======

Power is the mean current from vdd times vdd over the 256 counted cycles of the density run at
a quarter of full scale, on the extracted core; the decimator and the level shifters'
1.8 V side are excluded. The specification gives power at the typical corner only, where
the clean-clone sign-off run of 34b97f7 (2026-12-24) read the figures below. The fast_hot
row is from ``signoff sim signoff/fagusdelta.toml modulator --corner fast_hot --at
speed=0,1 --at dc_input=0.25`` on the same cells (2026-12-24), since the sign-off run
measures power at typical only; section 8 gives the maximum over the operating range.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 kHz
     - 320 kHz
   * - typical (limit 2 µW and 20 µW)
     - 0.457 µW
     - 5.74 µW
   * - fast_hot
     - 4.89 µW
     - 54.5 µW

At fast_hot the legs leak and conduct about ten times their typical current, and the
fifteen disabled legs leak in slow mode. The amplifier's crowbar current, printed by the
amp bench on the schematic and held by no row, is about 0.19 µA (one leg) and 2.9 µA
(sixteen legs) at typical.

8 Operating range
=================

The specification's ranges are 0.8 V to 0.9 V of vdd and 0 °C to 70 °C. Besides the three
sign-off corners, the blocks and the whole modulator are run at seven crossings inside
those ranges: ss at 70 °C; ff at 0.8 V and 70 °C or 0 °C; sf and fs at 0.8 V and 70 °C; and
typical devices with high passives at 0.8 V and 0 °C or low passives at 0.9 V and 70 °C. At
fs, 0.8 V, 70 °C the amplifier trips highest (Vinv 0.56 V) and low-threshold leakage is
largest, so the whole modulator and the comparator are held to the specification's limits
there in every sign-off run (``signoff/crossings.toml``). The table below gives the worst
figure over the seven crossings and both modes, from ``make crossings`` on the cells of
2026-12-23, before the amplifier and replica legs were written as single-finger devices;
``doc/design_notes.rst`` 8.2 gives every crossing. On the present cells only part of it
has been run again: the amplifier's gain at five crossings reads 28.19 dB or more (fs,
0.8 V, 70 °C, Vinv 0.52 V, design notes 14.5), and the clean-clone sign-off run of 34b97f7
reads a density error of 0.0195 at 20 kHz and 0.0156 at 320 kHz at fs, 0.8 V, 70 °C, with
no wrong comparator decision there. The rest stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst result at the crossings
     - Source
   * - Whole modulator, a quarter of full scale
     - density error 0.0156 (fs, 0.8 V, 70 °C, 20 kHz; limit 0.02), 0.0117 there at
       320 kHz, 0.0078 or less elsewhere; no bit against its input and none unheld
     - extracted core
   * - Comparator
     - no wrong decision at 2 mV or more; timing margin 6.7 times the edge spread (fs,
       0.8 V, 70 °C), 16.8 times or more elsewhere
     - schematic
   * - Amplifier DC gain
     - 26.63 dB (fs, 0.8 V, 70 °C, both modes); limit 26 dB
     - schematic
   * - Integrator loop phase margin
     - 79.2 degrees (fs, 0.8 V, 70 °C, slow mode); Vinv loop 88.0 degrees
     - schematic, lumped wiring
   * - Vinv start-up
     - 1 cycle at 20 kHz and 2 cycles at 320 kHz at every crossing
     - extracted core
   * - Integrator step error
     - 0.161 % (fs, 0.8 V, 70 °C, 20 kHz; limit 1 %); input-referred offset up to 20.1 mV
       there
     - extracted core

Power rises with temperature and with the fast devices. The specification's power limits
apply at the typical corner (section 7). Over the range, the whole modulator drew at most
3.44 µW at 20 kHz and 23.4 µW at 320 kHz from vdd, both at fs, 0.8 V, 70 °C, and 2.37 µW
and 22.6 µW at ff, 0.8 V, 70 °C (modulator bench at the crossings, extracted core, same
runs). The sign-off corner fast_hot is given in section 7.

9 Decimator
===========

The decimator is a sinc² CIC filter at an oversampling ratio of 128. Its impulse response
is a triangle of 255 taps that sums to 16384, so the word is 16384·D for a ones-density D,
and the wrap-around arithmetic of its 15-bit registers is exact. A word is taken at every
128th bit after a start and strobed only when the filter holds all 255 bits of its
history, so the first strobed word comes 256 bits after a start (16384 for a constant
input of ones). A start is a release of rst_n or a change of speed_logic; the first three
falling edges after it move the synchronisers and the fourth takes bit 0.

The testbench (``tb/decimator_tb.sv`` in Icarus, run by ``tb/run_decimator.py``) plays
case scripts from ``tests/cases``, made by ``tb/make_cases.py`` from the reference
equations in ``model/decimator.py``. The cases are constant ones and zeros, alternating
bits, D = 0.625, full-scale steps, a sine from an ideal first-order loop, random bits,
three reset cases (rst_n released mid-stream, zeros held in reset, a one-bit reset from
power-up), two changes of speed, and 256 bits of a whole-circuit run at typical in fast
mode. Every cycle without an expected word must have valid low, and every unknown bit of
data or valid after the first reset counts.

The flow (``flow/run_flow.py``) runs the stock OpenROAD flow on sky130_fd_sc_hd with a
100 ns clock, a 5 % derate and a 0.15 ns hold margin, and times the routed block at the
ss 100 °C 1.60 V and ff −40 °C 1.95 V libraries. Its figures are in section 6; the
routed block is about 6000 um² at 35 % utilisation.

10 Behavioural model
====================

The model (``model/loop.py``) is the loop's difference equation at the end of each p2:

    u[n+1] = u[n] − λ(u)(u[n] − Vtrip) + g(u)(x[n] − d[n] + Vos + e[n]) + m(d[n] − d[n−1])

where g(u) is the integrator's step gain, λ(u) = κ/A(u)² the CDS leakage over the
amplifier's gain A(u) at the output level, Vos the input-referred offset, m the share
of the previous DAC step that the CDS states carry, and d[n] the DAC level chosen by the
comparator (threshold VDD/2 plus its offset) from u[n]. e[n] is seeded Gaussian noise:
2kT/CS + kT/CH at the corner's temperature and the amplifier's noise, which is an
estimate from ``.noise`` on the amplifier, not from a clocked run. The comparator's
sampling pair adds kT/C at its input.

Every parameter comes from block simulations with the loop open, which the model bench
(``model/bench.py``) runs at the same corner and in the same mode on the netlists that
the sign-off simulates: the amplifier's DC transfer in the mode's leg count (gain table
and trip point), a staircase on the comparator (offset), and a 17-cycle run of the
integrator with its clock, reference and the comparator as its load, in which the DAC
cell is driven by a fixed, seeded bit pattern at a quarter of full scale. A least-squares
fit over its last 15 steps, with the model's leakage taken out, gives the step gain, the
offset and m, and the DAC levels are read in the same run. The capacitances are read from
the extracted netlist. The agreement bench makes its parameters with the same code and
fits nothing to the whole-circuit run that it is compared with. SNDR is computed from
2^16 bits with a four-term Blackman-Harris window, over bins 4 to 260 less the tone's
main lobe, so the second harmonic on the band edge (bin 256) is counted whole. The bench
prints the lowest of four records with different seeds and tone phases.

11 Performance plots
====================

The plots are made by ``benches/plots.py`` (``python3 benches/plots.py``), which runs its
own simulations in ``build/plots``, and by ``layout/plot_layout.py``.

.. figure:: plots/amplifier_gain.png

   Amplifier DC gain over the output range at the three corners, schematic
   (``python3 benches/plots.py amp``, 2026-12-23). The shaded band is the output range
   VDD/2 ± 0.2 V.

.. figure:: plots/integrator_step.png

   Integrator output through cycles 28 to 33 at typical in fast mode, extracted core,
   with the normal clock and with cycle 30 stretched to three half-periods a phase
   (``python3 benches/plots.py step``, the step bench's deck, 2026-12-23, the cells of
   3fd0263). The spikes at
   the phase edges are the switching transients of the open loop in the non-overlap
   time; the output is read 20 ns before each edge.

.. figure:: plots/density_transfer.png

   Ones over 256 cycles at five DC inputs in slow mode against the ideal count, extracted
   core and model with parameters from block runs at the same corner (the agreement runs
   of the clean-clone sign-off run of 34b97f7, 2026-12-24, plotted by ``python3
   benches/plots.py density build/signoff/fagusdelta/spec/agreement``).

.. figure:: plots/model_spectrum.png

   Model output spectrum at −6 dBFS, both modes, at the corner of the lowest SNDR, from
   the record with the lowest of the four (``python3 benches/plots.py spectrum``, model
   bench runs at each corner on the extracted core, 2026-12-23, the cells of 3fd0263).

.. figure:: plots/integrator_layout.png

   The drawn integrator core: amplifier legs at the bottom, switches and boosters above,
   the MIM block at the top.

12 Verification
================

The benches run at every sign-off corner in both modes: ``amp`` (DC gain at the trip
point and at VDD/2 ± 0.2 V), ``loop`` (loop gain of both integrator phases, cut between
the integrator's network and its amplifier, and of the Vinv replica),
``integrator_step``, ``vinv_startup``, ``modulator`` (272 cycles from mid-supply, the last
256 counted at the 1.8 V output), ``agreement`` (five inputs in slow mode, transistors and model, and in fast mode outside
CI with ``make agreement-fast``, where no point differed by more than one count at the
three corners on 2026-12-23, design notes 10.5) and ``model``. Every whole-circuit run fails any bit that disagrees with the integrator output
by more than 5 mV at the end of p2, or that changes before the DAC has used it. The
decimator's testbench and flow run once. The integrator core has its own sign-off
(``signoff/integrator.toml``: DRC in KLayout and Magic, LVS, extraction and the step error
on the extracted core at every corner).

Six planted faults are applied to a copy of the project by the sign-off runs, and each is
caught on the row it is aimed at: leg 1 of the amplifier without its pull-up (amp_gain_slow),
a CF unit wired as CS in the layout (LVS of the drawn core), CF drawn and written as one
unit (settling_fast, 1.982 % at slow_cold against 0.462 % without it), the same slip seen through the model (sndr_fast,
49.73 dB at fast_hot against 57.82 dB), CH returned to the summing node in the schematic and the layout
(density_fast, 0.145 to 0.164 against at most 0.0039), and the decimator's half-history word strobed as valid
(decimator_failures). The figures are those of the faulted copies in the clean-clone run
named in section 6. ``make crossings`` runs the
short benches at the skewed and mixed corners outside the sign-off. What is open is listed
in ``signoff/pending``, and each design failure met so far is in ``doc/design_notes.rst``.
