* ==========================================================================
* modulator.spice         First-order modulator, level above the blocks
* ==========================================================================

.subckt modulator vin clk speed bit_logic clk_logic vdd vdd_logic vss

* ---- Clocks ------------------------------------------------------------------
xclock  clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clock_gen

* ---- Speed, taken in p2 and passed on at the rise of p1e --------------------------
xspeed  speed p2 p2b p1e p1eb speed_latched vdd vss speed_latch

* ---- Loop --------------------------------------------------------------------
xref    vinv speed_latched vdd vss vinv_ref
xint    vin dac vinv out p1 p1b p2 p2b p1e p1eb p2e p2eb speed_latched vdd vss integrator
xcmp    out bit bitb p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss comparator
xdac    bit dac vdd vss dac

* ---- Into the 1.8 V domain -----------------------------------------------------
xshbit  bit bit_logic vdd vdd_logic vss level_shifter
xshclk  clk clk_logic vdd vdd_logic vss level_shifter

* ---- Estimated wire loads between the blocks -----------------------------------
cwire_p1   p1   vss 20f
cwire_p1b  p1b  vss 20f
cwire_p2   p2   vss 20f
cwire_p2b  p2b  vss 20f
cwire_p1e  p1e  vss 15f
cwire_p1eb p1eb vss 15f
cwire_p2e  p2e  vss 15f
cwire_p2eb p2eb vss 15f
cwire_vinv vinv vss 10f
cwire_speed speed_latched vss 20f
cwire_out  out  vss 10f
cwire_dac  dac  vss 10f
cwire_bit  bit  vss 10f
.ends modulator
