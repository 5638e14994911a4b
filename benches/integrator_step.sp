fagusdelta integrator_step bench
* ==========================================================================
* integrator_step.sp      Integrator step error at the end of p2
* ==========================================================================
* The whole modulator runs from power-up so that the integrator sits in its
* working range. One run keeps the clock going; in the others, cycle 30 or
* cycle 31 is stretched, with p1 and p2 each three half-periods
* long, so that the output reaches its settled value. The step error is the
* normal run's output at the end of p2 against that settled value, as a share
* of the step. Two cycles in a row sample the input after the DAC left the
* bottom plate at either rail.
.include ../cells/modulator.spice
.param speed=1
.param per={speed > 0.5 ? 3.125u : 50u}
.param level=0.45 stretched=0 first=30 stretch=3

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Input, clock and speed through their drivers' impedance -------------------
vin    drive     0 {level}
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vtrain train     0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per} {stretched > 0.5 ? first : 33})
vhold  clkdrive  train pulse(0 {stretched*vdd} {per/4+first*per} 5n 5n {stretch*per/2-5n} 1 1)
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {speed*vdd}
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vperiod period   0 {per}

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

.save v(xdut.out) v(xdut.p2e) v(xdut.dac) v(period) v(vdd)

.control
set num_threads=1
op
let value = v(period)
set per = "$&value"
let value = v(period)/500
set tstep = "$&value"
* p2 ends where p2e starts to fall. The output is read 5 ns earlier, ahead of
* the clock edge that reaches it through the phase lines a nanosecond before.
let value = 0.9*v(vdd)
set high = "$&value"
set case = 0

foreach level 0.45 0.50
  * normal clock through cycles 30 and 31
  alterparam level = $level
  alterparam stretched = 0
  reset
  let value = $per*33
  set stop = "$&value"
  tran $tstep $stop
  let value = $per*31.125
  meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
  let value = cut - 5n
  meas tran sampled find v(xdut.out) at=$&value
  set sampled30 = "$&sampled"
  let value = $per*32.125
  meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
  let value = cut - 5n
  meas tran sampled find v(xdut.out) at=$&value
  set sampled31 = "$&sampled"
  let value = $per*30
  meas tran rail find v(xdut.dac) at=$&value
  set rail30 = "$&rail"
  let value = $per*31
  meas tran rail find v(xdut.dac) at=$&value
  set rail31 = "$&rail"

  * cycle 30, then cycle 31, stretched
  foreach first 30 31
    alterparam stretched = 1
    alterparam first = $first
    reset
    let value = $per*($first + 3.25)
    set stop = "$&value"
    tran $tstep $stop
    let value = $per*($first + 0.125)
    meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
    let value = cut - 5n
    meas tran before find v(xdut.out) at=$&value
    let value = $stop - $per/100
    meas tran settled find v(xdut.out) at=$&value
    if $first = 30
      let sampled = $sampled30
      let bottom_from = $rail30
    else
      let sampled = $sampled31
      let bottom_from = $rail31
    end
    let step_error_pct = 100*abs(sampled - settled)/abs(settled - before)
    print step_error_pct bottom_from
    set error$case = "$&step_error_pct"
    let value = $case + 1
    set case = "$&value"
  end
end

let settle_error_pct = $error0
foreach error $error1 $error2 $error3
  if $error > settle_error_pct
    let settle_error_pct = $error
  end
end
print settle_error_pct
.endc
.end
