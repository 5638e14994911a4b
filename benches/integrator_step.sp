fagusdelta integrator_step bench
* ==========================================================================
* integrator_step.sp      Integrator step error at the end of p2
* ==========================================================================
* The whole modulator starts with the amplifier input and the summing node at
* the operating point's Vinv, so the integrator is in its working range from
* the first cycle, and runs a few cycles at the coarse step. From cycle warm
* on, a dummy source forces the fine step. One run keeps the clock going; in
* the others one read cycle is stretched, with p1 and p2 each three
* half-periods long, so that the output reaches its settled value. Up to the
* stretch both runs take the same time points, so they share their history.
* The step error is the normal run's output at the end of p2 against that
* settled value, as a share of the step. The two cycles read follow each other
* and sample the input after the DAC left the bottom plate at either rail. The
* p2 residual is the stretched run's output one normal p2 window after its p2
* began, against its settled value, so it leaves out what an unsettled p1 adds
* to the step error.
.include ../cells/modulator.spice
* the blocks around the integrator, for the configuration that holds the
* drawn integrator alone; where a configuration lists a block, its own copy
* is used instead
.include ../cells/clock_gen.spice
.include ../cells/vinv_ref.spice
.include ../cells/comparator.spice
.include ../cells/dac.spice
.include ../cells/level_shifter.spice
.include ../cells/speed_latch.spice
.param speed=1
.param per={speed > 0.5 ? 3.125u : 50u}
.param level=0.45 stretched=0 first=30 stretch=3
.param warm=6 steps=500 start=0.4

* ---- Supplies ----------------------------------------------------------------
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* ---- Input, clock and speed through their drivers' impedance -------------------
vin    drive     0 {level}
xrin   drive     vin      0 sky130_fd_pr__res_high_po_0p35 l=9
vtrain train     0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per} {stretched > 0.5 ? first : 1000})
vhold  clkdrive  train pulse(0 {stretched*vdd} {per/4+first*per} 5n 5n {stretch*per/2-5n} 1 1)
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
vspeed spdrive   0 {speed*vdd}
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vperiod period   0 {per}

xdut   vin clk speed bit_logic clk_logic vdd vdd_logic 0 modulator
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
xbufc  clk_logic 0 0 vdd_logic vdd_logic clk_buffered sky130_fd_sc_hd__buf_2

* ---- Time step ---------------------------------------------------------------
* ngspice puts a time point on every corner of a source and shortens the step
* after it. Corners every four fine steps from the start of cycle warm to the
* end of each run force about a steps-th of the period there; the largest step
* elsewhere is five fine steps. The source drives nothing but its resistor.
* Each corner also restarts the integration with a backward-Euler step. This
* damps the trapezoidal ringing that the DAC output and the top plate keep
* between clock edges at a step far above their time constants (0.2 mV and
* 0.02 mV at slow_cold in slow mode without the corners).
vfine  fine      0 pulse(0 10m {warm*per} {4*per/steps} {4*per/steps} {4*per/steps} {16*per/steps})
xrfine fine      0 0 sky130_fd_pr__res_high_po_1p41 l=3

* ---- Start in the working range ----------------------------------------------
* gate and sum are nodes of the integrator cell in the drawn core and in the
* schematic alike
.ic v(xdut.xint.gate)={start} v(xdut.xint.sum)={start}

* the top plate is xnet_top in the extracted core and xnet.top in the schematic
.save v(xdut.out) v(xdut.p1e) v(xdut.p2e) v(xdut.p1eb) v(xdut.p2eb) v(xdut.p2) v(xdut.dac) v(xdut.vinv)
.save v(xdut.xint.xnet_top) v(xdut.xint.xnet.top) v(period) v(vdd)

* KLU solver, as in the modulator bench, where on the extracted core it gave
* the same ones counts as the default sparse solver in about two thirds of the
* CPU time; this bench was not compared on its own. No noise analysis runs
* here (KLU breaks .noise).
.option klu
* gmin 1e-15, as in the modulator bench. With the default 1e-12 S the junction
* drain on the floating nodes moved the output by 1.3 mV over a stretched p2 in
* slow mode at typical, which read as a step error of 1.4 %.
.option gmin=1e-15
.control
set num_threads=1
set warm = 6
set steps = 500

op
let value = v(period)
set per = "$&value"
let value = 5*v(period)/$steps
set tmax = "$&value"
let value = v(xdut.vinv)
set start = "$&value"
alterparam warm = $warm
alterparam steps = $steps
alterparam start = $start
* A phase ends where its complementary early line (p1eb, p2eb), the first of
* the phase lines to move, starts to rise. The clock edge disturbs the output
* from a few nanoseconds before that, so the output and the top plate are read
* 20 ns earlier. An absolute time passed through $& keeps six digits, so no
* read is placed closer to an edge.
let value = 0.9*v(vdd)
set high = "$&value"
let value = 0.5*v(vdd)
set half = "$&value"
let value = 0.1*v(vdd)
set low = "$&value"

* A failed meas keeps its old value, so every result is preset to an
* impossible one and checked. A case is judged only if the DAC level holds
* through p2 and is the same in the stretched run.
set failed = 0
set p1_movement = 0
set top_error = 0
set case = 0

foreach level 0.45 0.50
  * ---- Normal clock through cycles warm - 1 to warm + 2 ----
  alterparam level = $level
  alterparam stretched = 0
  reset
  let value = $per*($warm + 3.3)
  set stop = "$&value"
  tran $tmax $stop 0 $tmax
  * quoted, or the test reads 0 within a loop
  set extracted = "$?&xdut.xint.xnet_top"
  if $extracted
    let top_plate = v(xdut.xint.xnet_top)
  else
    let top_plate = v(xdut.xint.xnet.top)
  end

  * The normal run's plot stays, and the stretched runs read its vectors, so
  * no value loses digits on its way through a control variable.
  set normal = $curplot
  foreach slot 1 2 3 4
    let value = $warm + $slot - 2
    set cycle = "$&value"

    * end of the previous p2
    let cut = -1
    let value = $per*($cycle + 0.125)
    meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
    if cut lt 0
      set failed = 1
    end
    let held = 1e3
    let value = cut - 50n
    let edge = -1
    meas tran edge when v(xdut.p2eb)=$low rise=1 td=$&value
    if edge lt 0
      set failed = 1
    end
    let value = edge - 20n
    meas tran held find v(xdut.out) at=$&value

    * end of p1: output movement and top plate
    let cut = -1
    let value = $per*($cycle + 0.5)
    meas tran cut when v(xdut.p1e)=$high fall=1 td=$&value
    if cut lt 0
      set failed = 1
    end
    let hold_end = 1e3
    let top = 1e3
    let vinv = -1e3
    let value = cut - 50n
    let edge = -1
    meas tran edge when v(xdut.p1eb)=$low rise=1 td=$&value
    if edge lt 0
      set failed = 1
    end
    let value = edge - 20n
    meas tran hold_end find v(xdut.out) at=$&value
    meas tran top find top_plate at=$&value
    meas tran vinv find v(xdut.vinv) at=$&value
    if abs(held) gt 10 or abs(hold_end) gt 10 or abs(top - vinv) gt 10
      set failed = 1
    end

    * start and end of this p2, and its DAC level
    let p2_start = -1
    let value = $per*($cycle + 0.625)
    meas tran p2_start when v(xdut.p2e)=$half rise=1 td=$&value
    let cut = -1
    let value = $per*($cycle + 1.125)
    meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
    if p2_start lt 0 or cut lt 0
      set failed = 1
    end
    let sampled = 1e3
    let value = cut - 50n
    let edge = -1
    meas tran edge when v(xdut.p2eb)=$low rise=1 td=$&value
    if edge lt 0
      set failed = 1
    end
    let value = edge - 20n
    meas tran sampled find v(xdut.out) at=$&value
    set readtime = "$&value"
    * The DAC level must hold from 150 ns after p2e rises, when its edge is
    * done, until the bottom-plate switch opens as p2 falls.
    let p2_end = -1
    meas tran p2_end when v(xdut.p2)=$half fall=1 td=$&p2_start
    if p2_end lt 0
      set failed = 1
    end
    let dac_low = -1e3
    let dac_high = 1e3
    let value = p2_start + 150n
    meas tran dac_low min v(xdut.dac) from=$&value to=$&p2_end
    meas tran dac_high max v(xdut.dac) from=$&value to=$&p2_end
    let level_dac = 1e3
    meas tran level_dac find v(xdut.dac) at=$readtime
    if abs(sampled) gt 10 or dac_high - dac_low gt $half
      set failed = 1
      echo "error: the DAC level changed within p2 of cycle $cycle"
    end
    let movement$slot = abs(hold_end - held)
    let top_offset$slot = abs(top - vinv)
    let held$slot = held
    let sampled$slot = sampled
    let dac$slot = level_dac
    let window$slot = $readtime - p2_start
  end

  * ---- Two cycles in a row that follow either DAC level ----
  * The pair starts at cycle warm, or at warm + 1, so that the DAC levels of
  * the two cycles before it differ. Below two thirds of full scale no level
  * is kept for three cycles.
  set index = 0
  let change = (dac1 gt $half) - (dac2 gt $half)
  if abs(change) gt 0.5
    set index = 2
  else
    let change = (dac2 gt $half) - (dac3 gt $half)
    if abs(change) gt 0.5
      set index = 3
    end
  end
  if $index = 0
    set failed = 1
    set index = 2
    echo "error: the DAC level held through three cycles in a row"
  end

  foreach part 0 1
    let value = $index + $part
    set slot = "$&value"
    let value = $warm + $slot - 2
    set first = "$&value"
    setplot $normal
    if movement$slot gt $p1_movement
      let value = movement$slot
      set p1_movement = "$&value"
    end
    if top_offset$slot gt $top_error
      let value = top_offset$slot
      set top_error = "$&value"
    end

    * ---- Cycle first stretched ----
    alterparam stretched = 1
    alterparam first = $first
    reset
    let value = $per*($first + 3.25)
    set stop = "$&value"
    tran $tmax $stop 0 $tmax
    let cut = -1
    let value = $per*($first + 0.125)
    meas tran cut when v(xdut.p2e)=$high fall=1 td=$&value
    let p2_start = -1
    let value = $per*($first + 1.5)
    meas tran p2_start when v(xdut.p2e)=$half rise=1 td=$&value
    if cut lt 0 or p2_start lt 0
      set failed = 1
    end
    let before = 1e3
    let value = cut - 50n
    let edge = -1
    meas tran edge when v(xdut.p2eb)=$low rise=1 td=$&value
    if edge lt 0
      set failed = 1
    end
    let value = edge - 20n
    meas tran before find v(xdut.out) at=$&value
    let settled = -1e3
    let value = $stop - $per/100
    meas tran settled find v(xdut.out) at=$&value
    let sampled = {$normal}.sampled$slot
    let level_dac = {$normal}.dac$slot
    let window = {$normal}.window$slot
    * output after a normal p2 window that followed a settled p1
    let window_end = 1e3
    let value = p2_start + window
    meas tran window_end find v(xdut.out) at=$&value
    let dac_window = 1e3
    let value = p2_start + window
    meas tran dac_window find v(xdut.dac) at=$&value
    let dac_settled = -1e3
    let value = $stop - $per/100
    meas tran dac_settled find v(xdut.dac) at=$&value
    if abs(before) gt 10 or abs(settled) gt 10 or abs(window_end) gt 10
      set failed = 1
    end
    if abs(dac_window - level_dac) gt $half or abs(dac_settled - level_dac) gt $half
      set failed = 1
      echo "error: the stretched run of cycle $first has another DAC level"
    end
    * Both runs take the same time points up to the stretch, so the output
    * at its start must agree to well under the error resolved.
    let departure = before - {$normal}.held$slot
    if abs(departure) gt 100n
      set failed = 1
      echo "error: the stretched run of cycle $first left the normal run before the stretch"
    end
    if abs(settled - before) lt 1m
      set failed = 1
      let before = settled - 1
    end

    let step_error_pct = 100*abs(sampled - settled)/abs(settled - before)
    let p2_residual = 100*abs(window_end - settled)/abs(settled - before)
    print step_error_pct p2_residual level_dac departure
    let value = settled - before
    set step$case = "$&value"
    let value = $level - level_dac
    set input$case = "$&value"
    set error$case = "$&step_error_pct"
    set residual$case = "$&p2_residual"
    let value = $case + 1
    set case = "$&value"
  end
end

* ---- Input-referred offset ----
* Each settled step is g (vin - vdac + offset). Cases at both DAC levels give
* g and the offset by a straight-line fit.
* parentheses, or a negative value is read as a subtraction
compose steps values ($step0) ($step1) ($step2) ($step3)
compose inputs values ($input0) ($input1) ($input2) ($input3)
compose errors values ($error0) ($error1) ($error2) ($error3)
compose residuals values ($residual0) ($residual1) ($residual2) ($residual3)
let input_mean = mean(inputs)
let step_mean = mean(steps)
let spread = mean((inputs - input_mean)*(inputs - input_mean))
if spread lt 1e-3
  set failed = 1
  let spread = 1
end
let gain = mean((inputs - input_mean)*(steps - step_mean))/spread
let offset_mv = 1e3*(step_mean/gain - input_mean)

if $failed = 1
  echo "error: a measure of the step bench failed"
else
  let settle_error_pct = vecmax(errors)
  let p2_residual_pct = vecmax(residuals)
  let p1_movement_mv = 1e3*$p1_movement
  let top_error_mv = 1e3*$top_error
  print settle_error_pct p2_residual_pct p1_movement_mv offset_mv top_error_mv gain
end
.endc
.end
