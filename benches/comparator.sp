fagusdelta comparator bench
* ==========================================================================
* comparator.sp           Comparator decisions, delay and timing margins
* ==========================================================================
.param speed=1
.param per={speed > 0.5 ? 3.125u : 50u}

* ---- Supplies ----------------------------------------------------------------
* The comparator has its own source so that its current can be read alone.
vdd    vdd       0 {vdd}
vcmp   vdd_cmp   0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vperiod period   0 {per}

* ---- Clock through its driver's impedance ------------------------------------
vclk   clkdrive  0 pulse(0 {vdd} {per/4} 5n 5n {per/2-5n} {per})
xrclk  clkdrive  clk      0 sky130_fd_pr__res_high_po_1p41 l=3
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clock_gen

* ---- Loads of the phases ------------------------------------------------------
* The integrator hangs on the phase lines as in the modulator, with its boosters
* and transmission gates, its reference and the DAC that the bit drives. Its
* own input sits at a quarter of full scale; its output is left open, since the
* comparator here decides the staircase on in.
vspeed spdrive   0 {speed*vdd}
xrspd  spdrive   speed    0 sky130_fd_pr__res_high_po_1p41 l=3
vint   intdrive  0 {vdd/2*1.25}
xrint  intdrive  vin_int  0 sky130_fd_pr__res_high_po_0p35 l=9
xref   vinv speed vdd 0 vinv_ref
xint   vin_int dac vinv out_int p1 p1b p2 p2b p1e p1eb p2e p2eb speed vdd 0 integrator
cwire_p1   p1   0 20f
cwire_p1b  p1b  0 20f
cwire_p2   p2   0 20f
cwire_p2b  p2b  0 20f
cwire_p1e  p1e  0 15f
cwire_p1eb p1eb 0 15f
cwire_p2e  p2e  0 15f
cwire_p2eb p2eb 0 15f
cwire_vinv vinv 0 10f
cwire_out  out_int 0 10f
cwire_dac  dac  0 10f

* ---- Input through 10 kOhm ---------------------------------------------------
* Each level is set in the middle of p1 and decided at the next fall of p2.
* Overdrives step down from 50 mV to 1 mV with alternating sign, then again
* with every sign turned over. The first two decisions are not counted.
vin    drive     0 pwl(
+ 0                {vdd/2+50m}  {per*0.5}    {vdd/2+50m}
+ {per*0.5+2n}     {vdd/2-50m}  {per*1.5}    {vdd/2-50m}
+ {per*1.5+2n}     {vdd/2+50m}  {per*2.5}    {vdd/2+50m}
+ {per*2.5+2n}     {vdd/2-50m}  {per*3.5}    {vdd/2-50m}
+ {per*3.5+2n}     {vdd/2+20m}  {per*4.5}    {vdd/2+20m}
+ {per*4.5+2n}     {vdd/2-20m}  {per*5.5}    {vdd/2-20m}
+ {per*5.5+2n}     {vdd/2+10m}  {per*6.5}    {vdd/2+10m}
+ {per*6.5+2n}     {vdd/2-10m}  {per*7.5}    {vdd/2-10m}
+ {per*7.5+2n}     {vdd/2+5m}   {per*8.5}    {vdd/2+5m}
+ {per*8.5+2n}     {vdd/2-5m}   {per*9.5}    {vdd/2-5m}
+ {per*9.5+2n}     {vdd/2+3m}   {per*10.5}   {vdd/2+3m}
+ {per*10.5+2n}    {vdd/2-3m}   {per*11.5}   {vdd/2-3m}
+ {per*11.5+2n}    {vdd/2+2m}   {per*12.5}   {vdd/2+2m}
+ {per*12.5+2n}    {vdd/2-2m}   {per*13.5}   {vdd/2-2m}
+ {per*13.5+2n}    {vdd/2+1m}   {per*14.5}   {vdd/2+1m}
+ {per*14.5+2n}    {vdd/2-1m}   {per*15.5}   {vdd/2-1m}
+ {per*15.5+2n}    {vdd/2-50m}  {per*16.5}   {vdd/2-50m}
+ {per*16.5+2n}    {vdd/2+50m}  {per*17.5}   {vdd/2+50m}
+ {per*17.5+2n}    {vdd/2-20m}  {per*18.5}   {vdd/2-20m}
+ {per*18.5+2n}    {vdd/2+20m}  {per*19.5}   {vdd/2+20m}
+ {per*19.5+2n}    {vdd/2-10m}  {per*20.5}   {vdd/2-10m}
+ {per*20.5+2n}    {vdd/2+10m}  {per*21.5}   {vdd/2+10m}
+ {per*21.5+2n}    {vdd/2-5m}   {per*22.5}   {vdd/2-5m}
+ {per*22.5+2n}    {vdd/2+5m}   {per*23.5}   {vdd/2+5m}
+ {per*23.5+2n}    {vdd/2-3m}   {per*24.5}   {vdd/2-3m}
+ {per*24.5+2n}    {vdd/2+3m}   {per*25.5}   {vdd/2+3m}
+ {per*25.5+2n}    {vdd/2-2m}   {per*26.5}   {vdd/2-2m}
+ {per*26.5+2n}    {vdd/2+2m}   {per*27.5}   {vdd/2+2m}
+ {per*27.5+2n}    {vdd/2-1m}   {per*28.5}   {vdd/2-1m}
+ {per*28.5+2n}    {vdd/2+1m}   {per*29.5}   {vdd/2+1m}
+ )
xrin   drive     in       0 sky130_fd_pr__res_high_po_0p35 l=9

* ---- Comparator and its loads --------------------------------------------------
xdut   in bit bitb p1 p1b p2 p2b p1e p1eb p2e p2eb vdd_cmp 0 comparator
xdac   bit dac vdd 0 dac
xshbit bit bit_logic vdd vdd_logic 0 level_shifter
xbufb  bit_logic 0 0 vdd_logic vdd_logic bit_buffered sky130_fd_sc_hd__buf_2
cwire_in  in  0 10f
cwire_bit bit 0 10f

.save v(p1) v(p1b) v(p2) v(p2b) v(bit) v(in) v(xdut.tracked) v(xdut.tracked_b)
.save v(xdut.held) v(xdut.park) v(xdut.park_b) v(xdut.zero_gate) v(p2e) v(p2eb) i(vcmp) v(period) v(vdd)
* The phase edges take a nanosecond or two and the clock generator fires them
* tens of nanoseconds after a source breakpoint, when the step has grown again,
* so the truncation error is held tighter than usual to resolve their spread.
* Gear integration and a tight relative tolerance are used because coarse
* steps across the latch transition at the start of p2 flipped the hold latch
* at sf, 70 C and at slow_cold, 20 kHz (trapezoidal and default tolerance),
* which runs at a tenth of the step do not show.
.options trtol=1 method=gear reltol=1e-4
* gmin 1e-15 in every clocked bench. The default 1e-12 S across every junction
* drains 0.5 pA from each switch junction on the floating top, sum and gate
* nodes at any temperature (0.3 fC a cycle in slow mode, several mV of offset),
* where the kit's own junction current is below 0.07 pA.
.option gmin=1e-15
.tran {per/400} {30.5*per} 0 {per/400}

.control
set num_threads=1
run

* ---- Sequence ----------------------------------------------------------------
compose sizes values 50m 20m 10m 5m 3m 2m 1m
let per  = v(period)[0]
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let high = 0.9*v(vdd)[0]

* ---- Decisions ---------------------------------------------------------------
* Edges are read as differences from the decision edge or the end of p1,
* since an absolute time keeps only seven digits. A measure that fails keeps its old value, so
* each is preset to an impossible value and a failed one counts as a wrong
* decision.
let errors          = 0
let errors_1mv      = 0
let failed          = 0
let delay_ns        = 0
let bit_late_pct    = 0
let spread_ns       = 0
let take_margin_ns  = 1
let hold_margin_ns  = 1
let zero_margin_ns  = 1
let nonoverlap_ns   = 1
let previous = 1
let j = 2
while j lt 30
  * overdrive of the PWL level decided at this edge
  let step   = j - 2 - 14*floor((j - 2)/14)
  let od     = sizes[floor(step/2)]*(1 - 2*(step - 2*floor(step/2)))*(1 - 2*(j gt 15))
  let wanted = od gt 0

  * decision edge and the start of p1
  let from = per*j + per/8
  let t_p2fall = 1
  meas tran t_p2fall when v(p2)=$&half fall=1 td=$&from
  let edge = t_p2fall - per/16
  let d_p2b = 1
  let d_p1  = 1
  let d_p1b = 1
  meas tran d_p2b trig v(p2) val=$&half fall=1 td=$&edge targ v(p2b) val=$&half rise=1 td=$&edge
  meas tran d_p1  trig v(p2) val=$&half fall=1 td=$&edge targ v(p1)  val=$&half rise=1 td=$&edge
  meas tran d_p1b trig v(p2) val=$&half fall=1 td=$&edge targ v(p1b) val=$&half fall=1 td=$&edge
  let d_take = 1
  meas tran d_take trig v(p2) val=$&half fall=1 td=$&edge targ v(p2e) val=$&half fall=1 td=$&edge

  * decision read near the end of p1
  let bit_value = -1
  let at = t_p2fall + 0.4*per
  meas tran bit_value find v(bit) at=$&at
  if bit_value lt 0
    let failed = failed + 1
  end
  let decided = bit_value gt half
  let wrong = decided ne wanted
  if abs(od) gt 1.5m
    let errors = errors + wrong
  else
    let errors_1mv = errors_1mv + wrong
  end

  * delay to the bit and its place in p1
  if decided ne previous
    let t_bit = 1
    if decided
      meas tran t_bit when v(bit)=$&half rise=1 td=$&edge
    else
      meas tran t_bit when v(bit)=$&half fall=1 td=$&edge
    end
    let d_bit = t_bit - t_p2fall
    if d_bit gt per/8
      let failed = failed + 1
    else
      if d_bit gt delay_ns
        let delay_ns = d_bit
      end
      let late = 100*(d_bit - d_p1)/(per/2)
      if late gt bit_late_pct
        let bit_late_pct = late
      end
    end
  end
  let previous = decided

  * decision taken at the fall of p2e before p1 opens the hold
  let margin = d_p1b - d_take
  if margin lt take_margin_ns
    let take_margin_ns = margin
  end

  * end of p1
  let from = t_p2fall + per/4
  let t_p1fall = 1
  meas tran t_p1fall when v(p1)=$&half fall=1 td=$&from
  let edge = t_p1fall - per/16
  let d_p1b_end = 1
  let d_p2      = 1
  let d_p2b_end = 1
  let d_p2eb    = 1
  let d_closed  = 1
  let d_park    = 1
  let d_park_b  = 1
  let d_zero    = 1
  meas tran d_p1b_end trig v(p1) val=$&half fall=1 td=$&edge targ v(p1b) val=$&half rise=1 td=$&edge
  meas tran d_p2      trig v(p1) val=$&half fall=1 td=$&edge targ v(p2)  val=$&half rise=1 td=$&edge
  meas tran d_p2b_end trig v(p1) val=$&half fall=1 td=$&edge targ v(p2b) val=$&half fall=1 td=$&edge
  meas tran d_p2eb    trig v(p1) val=$&half fall=1 td=$&edge targ v(p2eb) val=$&half fall=1 td=$&edge
  meas tran d_park    trig v(p1) val=$&half fall=1 td=$&edge targ v(xdut.park) val=$&half fall=1 td=$&edge
  meas tran d_park_b  trig v(p1) val=$&half fall=1 td=$&edge targ v(xdut.park_b) val=$&half rise=1 td=$&edge
  meas tran d_closed trig v(p1) val=$&half fall=1 td=$&edge targ v(p1b) val=$&high rise=1 td=$&edge
  meas tran d_zero   trig v(p1) val=$&half fall=1 td=$&edge targ v(xdut.zero_gate) val=$&supply rise=1 td=$&edge

  * hold switch open before the copy drives tracked again at the fall of p2eb
  let margin = d_p2eb - d_closed
  if margin lt hold_margin_ns
    let hold_margin_ns = margin
  end

  * auto-zero switch off (its pumped gate past vdd) before the far plates leave
  * the rails; it follows p1e, so it is off before p1 falls
  let released = d_park
  if d_park_b lt d_park
    let released = d_park_b
  end
  let margin = released - d_zero
  if margin lt zero_margin_ns
    let zero_margin_ns = margin
  end

  * spread of each edge pair and the non-overlap times
  let times = vector(15)
  let times[0] = d_p2b
  let times[1] = d_p1
  let times[2] = d_p1b
  let times[3] = d_p1b_end
  let times[4] = d_p2
  let times[5] = d_p2b_end
  let times[6] = d_closed
  let times[7] = d_park
  let times[8] = d_take
  let times[9] = t_p2fall
  let times[10] = t_p1fall
  let times[11] = d_zero
  let times[12] = d_p1b
  let times[13] = d_p2eb
  let times[14] = d_park_b
  if vecmax(times) gt 0.1
    let failed = failed + 1
  end
  let spreads = vector(4)
  let spreads[0] = abs(d_p2b)
  let spreads[1] = abs(d_p1b - d_p1)
  let spreads[2] = abs(d_p1b_end)
  let spreads[3] = abs(d_p2b_end - d_p2)
  if vecmax(spreads) gt spread_ns
    let spread_ns = vecmax(spreads)
  end
  if d_p1 lt nonoverlap_ns
    let nonoverlap_ns = d_p1
  end
  if d_p2 lt nonoverlap_ns
    let nonoverlap_ns = d_p2
  end

  let j = j + 1
end

* ---- Current -----------------------------------------------------------------
let from = 2*per
let to   = 30*per
let current = 1
meas tran current avg i(vcmp) from=$&from to=$&to
if current gt 0
  let failed = failed + 1
end
let current_ua = -1e6*current

* ---- Figures -----------------------------------------------------------------
let delay_ns        = 1e9*delay_ns
let take_margin_ns  = 1e9*take_margin_ns
let hold_margin_ns  = 1e9*hold_margin_ns
let zero_margin_ns  = 1e9*zero_margin_ns
let spread_ns       = 1e9*spread_ns
let nonoverlap_ns   = 1e9*nonoverlap_ns
let margins = vector(3)
let margins[0] = take_margin_ns
let margins[1] = hold_margin_ns
let margins[2] = zero_margin_ns
let margin_ns = vecmin(margins)
if failed gt 0
  let errors    = errors + failed
  let margin_ns = -1
end
let margin_ratio = margin_ns/spread_ns
print errors errors_1mv failed delay_ns bit_late_pct
print take_margin_ns hold_margin_ns zero_margin_ns margin_ns
print spread_ns nonoverlap_ns margin_ratio current_ua
.endc
.end
