fagusdelta speedchange bench
* ==========================================================================
* speedchange.sp          Speed pin changed mid-record at 20 kHz
* ==========================================================================
* A user raising the clock to 320 kHz sets the pin first, and a user lowering
* it clears the pin after the clock is back at 20 kHz. Both orders run sixteen
* legs at the 20 kHz clock for a while, so the clock stays at 20 kHz here and
* the pin alone is raised and lowered, each time in the middle of a p2.
.include ../cells/modulator.spice
.param dc_input=0.25
.param steps=200
.param per=50u
.param raised=96 lowered=176 cycles=256

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Input, clock and speed through their drivers' impedance -------------------
vin    drive     0 {vdd/2*(1+dc_input)}
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
* p2 runs from 3/4 to 5/4 of a period after each clock start, so a whole
* number of periods is the middle of a p2
vspeed spdrive   0 pwl(0 0 {raised*per} 0 {raised*per+5n} {vdd} {lowered*per} {vdd} {lowered*per+5n} 0)
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vperiod period   0 {per}

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator

* ---- Decimator inputs --------------------------------------------------------
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

.save v(bit_logic) v(clk_logic) v(xdut.p2eb) v(xdut.out) v(xdut.p1e) v(xdut.speed_latched) v(speed)
.tran {per/steps} {cycles*per} 0 {per/steps}

* KLU and gmin 1e-15 as in the modulator bench
.option klu
.option gmin=1e-15
.control
set num_threads=1
run
wrdata modulator.txt v(clk_logic) v(bit_logic)
wrdata decisions.txt v(xdut.p2eb) v(xdut.out)
wrdata speed.txt v(speed) v(xdut.speed_latched) v(xdut.p1e)
.endc
.end
