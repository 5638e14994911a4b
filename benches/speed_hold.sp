fagusdelta speed_hold bench
* ==========================================================================
* speed_hold.sp           Held levels of the speed flip-flop at 20 kHz
* ==========================================================================
* The pin changes just after the rise of p1, so the master holds its old level
* against the new one through a whole p1, and the slave holds its old level
* against the master's new one through the whole p2 that follows.
.include ../cells/modulator.spice
.param dc_input=0.25
.param steps=200
.param per=50u
.param raised=3.27 lowered=6.27 cycles=8.5

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Input, clock and speed through their drivers' impedance -------------------
vin    drive     0 {vdd/2*(1+dc_input)}
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 pwl(0 0 {raised*per} 0 {raised*per+5n} {vdd} {lowered*per} {vdd} {lowered*per+5n} 0)
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vperiod period   0 {per}

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

.save v(xdut.xspeed.xmaster.held) v(xdut.xspeed.xslave.held) v(xdut.speed_latched) v(period) v(vdd)
.tran {per/steps} {cycles*per} 0 {per/steps}

* KLU and gmin 1e-15 as in the modulator bench
.option klu
.option gmin=1e-15
.control
set num_threads=1
run
let per = v(period)[0]
set failed = 0

* ---- Droop of each held node over its window, both changes ----
* master: from the pin change to just before p2; slave: p2 to just before p1e
let master_droop_mv = 0
let slave_droop_mv  = 0
foreach start 3.27 6.27
  let from = ($start + 0.01)*per
  let to   = ($start + 0.47)*per
  let first = -99
  let highest = -99
  let lowest = -99
  meas tran first   find v(xdut.xspeed.xmaster.held) at=$&from
  meas tran highest max  v(xdut.xspeed.xmaster.held) from=$&from to=$&to
  meas tran lowest  min  v(xdut.xspeed.xmaster.held) from=$&from to=$&to
  if first < -1 | highest < -1 | lowest < -1
    set failed = 1
  end
  let droop = 1e3*(highest - first)
  if first - lowest > highest - first
    let droop = 1e3*(first - lowest)
  end
  if droop > master_droop_mv
    let master_droop_mv = droop
  end

  let from = ($start + 0.50)*per
  let to   = ($start + 0.97)*per
  let first = -99
  let highest = -99
  let lowest = -99
  meas tran first   find v(xdut.xspeed.xslave.held) at=$&from
  meas tran highest max  v(xdut.xspeed.xslave.held) from=$&from to=$&to
  meas tran lowest  min  v(xdut.xspeed.xslave.held) from=$&from to=$&to
  if first < -1 | highest < -1 | lowest < -1
    set failed = 1
  end
  let droop = 1e3*(highest - first)
  if first - lowest > highest - first
    let droop = 1e3*(first - lowest)
  end
  if droop > slave_droop_mv
    let slave_droop_mv = droop
  end
end

* ---- Output level in the middle of each p1 after a change ----
let latched_raised = -1
let latched_lowered = -1
let value = 4.5*per
meas tran latched_raised find v(xdut.speed_latched) at=$&value
let value = 7.5*per
meas tran latched_lowered find v(xdut.speed_latched) at=$&value
if latched_raised < 0.9*v(vdd)[0] | latched_lowered > 0.1*v(vdd)[0]
  set failed = 1
end

if $failed eq 0
  print master_droop_mv slave_droop_mv
else
  echo error: a held level or the latched output was not measured as expected
end
.endc
.end
