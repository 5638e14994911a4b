fagusdelta modulator bench
* ==========================================================================
* modulator.sp            Whole modulator ones-density and power
* ==========================================================================
.include ../cells/modulator.spice
.param speed=1 dc_input=0.25
* Largest step a hundredth of the period in slow mode and a fiftieth in fast
* mode. A fiftieth in slow mode moved the integrator output at the decision
* edges by 0.83 mV against a two-hundredth at slow_cold, over the 0.5 mV that
* a step may move it (make stepcheck).
.param slow_steps=100 fast_steps=50
.param steps={speed > 0.5 ? fast_steps : slow_steps}
.param per={speed > 0.5 ? 3.125u : 50u}
.param warm=16 counted=256

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Input, clock and speed through their drivers' impedance -------------------
vin    drive     0 {vdd/2*(1+dc_input)}
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {speed*vdd}
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vperiod period   0 {per}

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator

* ---- Decimator inputs --------------------------------------------------------
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

* ---- Start in the working range, settle, count ---------------------------------
* CF starts empty, so the integrator output starts within about 0.3 V of its
* working range instead of at a rail. From a rail it took up to 30 cycles to
* reach its range at 0.8 of full scale; from here it takes at most 7.
.ic v(xdut.out)={vdd/2} v(xdut.xint.sum)={vdd/2}
.save v(bit_logic) v(clk_logic) i(vdd) v(vdd) v(period) v(xdut.p2eb) v(xdut.out)
.tran {per/steps} {(warm+counted)*per} 0 {per/steps}

* KLU solver: on the extracted core it gave the same ones counts as the
* default sparse solver (slow_cold, a quarter of full scale, both modes) in
* about two thirds of the CPU time. No noise analysis runs here (KLU breaks
* .noise).
.option klu
* gmin 1e-15 in every clocked bench. The default 1e-12 S across every junction
* drains 0.5 pA from each switch junction on the floating top, sum and gate
* nodes at any temperature (0.3 fC a cycle in slow mode, several mV of offset),
* where the kit's own junction current is below 0.07 pA.
.option gmin=1e-15
.control
set num_threads=1
run
let counted_from = 16*v(period)[0]
let counted_to   = 272*v(period)[0]
meas tran supply_current avg i(vdd) from=$&counted_from to=$&counted_to
let power_uw = -supply_current*v(vdd)[0]*1e6
print power_uw
wrdata modulator.txt v(clk_logic) v(bit_logic)
* the integrator output is final where p2eb starts to rise
wrdata decisions.txt v(xdut.p2eb) v(xdut.out)
.endc
.end
