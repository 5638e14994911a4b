# ==========================================================================
# constraint.sdc          Decimator clock, ports and derates
# ==========================================================================
current_design decimator

# ---- Clock -------------------------------------------------------------------
# 100 ns is thirty times faster than the 320 kHz fast-mode clock, which leaves
# the adder chain from bit_logic to data room at the ss corner without upsizing.
set period 100.0
create_clock -name clk_logic -period $period [get_ports clk_logic]
set_clock_uncertainty -setup 0.25 [get_clocks clk_logic]
set_clock_uncertainty -hold  0.10 [get_clocks clk_logic]
set_clock_transition 0.15 [get_clocks clk_logic]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs ------------------------------------------------------------------
# bit_logic changes in the first tenth of the clock high time (p1) and is
# sampled on the falling edge. A fifth of the period covers level-shifter skew.
set inputs [get_ports {rst_n bit_logic speed_logic}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk_logic -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk_logic -min 0.5 $inputs

# ---- Outputs -----------------------------------------------------------------
set outputs [get_ports {data[*] valid}]
set_load 0.02 $outputs
set_output_delay -clock clk_logic -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk_logic -min 0.0 $outputs

# ---- Limits ------------------------------------------------------------------
set_max_transition 1.5 [current_design]
set_max_fanout     16  [current_design]
