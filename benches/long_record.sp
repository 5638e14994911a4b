fagusdelta long record bench
* ==========================================================================
* long_record.sp          Whole modulator with a sine over 4096 cycles
* ==========================================================================
.include ../cells/modulator.spice
.param speed=1 cycles=4096 warmup=32
* Largest step a fiftieth of the period, as in the modulator bench in fast mode
.param steps=50
.param per={speed > 0.5 ? 3.125u : 50u}

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Sine, clock and speed through their drivers' impedance --------------------
* -6 dBFS about mid-supply, exactly 8 periods in 4096 cycles (625 Hz in fast mode)
vin    drive     0 sin({vdd/2} {vdd/4} {1/(512*per)} 0 0 0)
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {speed*vdd}
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator

* ---- Decimator inputs --------------------------------------------------------
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

* ---- Start in the working range, warm up, count ---------------------------------
* CF starts empty, as in the modulator bench, so the output starts near its range
.ic v(xdut.out)={vdd/2} v(xdut.xint.sum)={vdd/2}
.save v(bit_logic) v(clk_logic) v(xdut.p2eb) v(xdut.out) v(xdut.p1e)
.tran {per/steps} {(warmup+cycles)*per} 0 {per/steps}

* KLU and gmin 1e-15 as in the modulator bench
.option klu
.option gmin=1e-15
.control
set num_threads=1
run
rusage all
wrdata modulator.txt v(clk_logic) v(bit_logic)
* the integrator output is final where p2eb starts to rise
wrdata decisions.txt v(xdut.p2eb) v(xdut.out)
* CS holds its sample from the fall of p1e, when its top plate opens
wrdata sampling.txt v(xdut.p1e)
.endc
.end
