fagusdelta vinv_startup bench
* ==========================================================================
* vinv_startup.sp         Vinv start-up from a supply ramp
* ==========================================================================
.include ../cells/modulator.spice
.param speed=1
.param per={speed > 0.5 ? 3.125u : 50u}
.param ramp=5u

* ---- Supplies ramp up together ----------------------------------------------------
vdd    vdd       0 pwl(0 0 {ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {ramp} {vdd_logic})

* ---- Input at a quarter of full scale, clock and speed through their drivers ------
vin    drive     0 pwl(0 0 {ramp} {vdd*0.625})
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 pwl(0 0 {ramp} {speed*vdd})
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

* Vinv is read at the end of each p1, when the top plate leaves it
.save v(xdut.p1) v(xdut.vinv)
* Largest step a hundredth of the period, as in the modulator bench. Without
* it ngspice steps at most per/1000 here, ten times the points for the same count.
.tran {per/1000} {48*per} 0 {per/100}

* KLU solver, as in the modulator bench, where on the extracted core it gave
* the same ones counts as the default sparse solver in about two thirds of the
* CPU time; this bench was not compared on its own. No noise analysis runs
* here (KLU breaks .noise).
.option klu
* gmin 1e-15 in every clocked bench. The default 1e-12 S across every junction
* drains 0.5 pA from each switch junction on the floating top, sum and gate
* nodes at any temperature (0.3 fC a cycle in slow mode, several mV of offset),
* where the kit's own junction current is below 0.07 pA.
.option gmin=1e-15
.control
set num_threads=1
run
wrdata vinv_startup.txt v(xdut.p1) v(xdut.vinv)
.endc
.end
