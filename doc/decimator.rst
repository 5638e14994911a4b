=====================
fagusdelta decimator
=====================

1 Design
========

The decimator (``rtl/decimator.sv``) is a sinc² CIC filter at an oversampling ratio of
128. Two 15-bit integrators run at the bit rate, a 7-bit counter marks every 128th bit,
and two 15-bit combs run at the output rate. The word is 16384·D for a ones-density D.
Its largest value, 16384, is below 2^15, so the wrap-around arithmetic of every register
is exact. Every flip-flop is clocked on the falling edge of clk_logic, half a period
after the bit changes.

The filter's impulse response is a triangle of 255 taps (1, 2, ..., 128, ..., 2, 1) that
sums to 16384. A word is taken at the bit that completes every 128th bit after a start,
and it is strobed only when the filter holds all 255 bits of its history. The first word
after a start is therefore suppressed, and the first strobed word comes 256 counted bits
after the start (16384 for a constant input of ones).

2 Ports
=======

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_logic
     - in
     - Bit clock, level-shifted; every register takes its falling edge
   * - rst_n
     - in
     - Active low; asserted asynchronously, released through three falling edges
   * - bit_logic
     - in
     - Bitstream, level-shifted
   * - speed_logic
     - in
     - Speed pin in the 1.8 V domain, through a two-stage synchroniser; a change restarts the filter
   * - data[14:0]
     - out
     - 16384·D, held from one strobe to the next, 0 after a start
   * - valid
     - out
     - One-cycle strobe every 128 bits, low after a start until the history is full

3 Starts
========

The filter starts after a release of rst_n and after a change of speed_logic. In both
cases the first three falling edges only move the synchronisers, and the fourth takes
bit 0 of the new history. A change of speed_logic clears the filter on the third falling
edge after the change, in the same way as a reset. The speed synchroniser has no reset,
and the three reset stages let it settle before the filter leaves reset, also when no
clock ran while rst_n was low.

4 Verification
==============

The testbench ``tb/decimator_tb.sv`` (Icarus, ``iverilog -g2012``) plays case scripts
from ``tests/cases``. A script sets rst_n and speed_logic between cycles, plays one bit a
cycle and names the word that must be strobed after a given bit. Every other cycle must
have valid low. The scripts are made by ``tb/make_cases.py`` from the reference
``model/decimator.py``, which computes the words as the convolution of the counted bits
with the triangle. After the first assertion of rst_n, every unknown bit of data and valid
at every cycle is counted. ``tb/run_decimator.py`` compiles the bench, plays every script
and prints the sums as the figures failures, checked and unknown_outputs.

The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Input
   * - ones, zeros, midscale, fraction
     - Constant ones and zeros, alternating bits, a period-8 pattern at D = 0.625
   * - steps
     - Full-scale steps at bits that are not multiples of 128
   * - sine
     - Ideal first-order loop (``model/ideal_loop.py``), sine at −6 dBFS
   * - random
     - Random bits, fixed seed
   * - reset_ones, reset_leak, reset_short
     - rst_n pulsed mid-stream; zeros held in reset between ones; rst_n low for one bit from power-up
   * - speed_change
     - Random bits with two changes of speed_logic
   * - transistor
     - 256 bits of the modulator bench at typical in fast mode (``tests/cases/transistor_bits.txt``, made by ``tb/transistor_bits.py``)

The planted fault ``tests/faults/decimator_valid_early.patch`` strobes the first word
after a start, which holds only half of its history. On a copy of the project it makes
the bench report 17 failures.
