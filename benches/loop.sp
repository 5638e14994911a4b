fagusdelta loop bench
* ==========================================================================
* loop.sp                 Phase margins of the integrator and Vinv loops
* ==========================================================================
* The integrator's feedback network is built here from its own switch and
* capacitor cells, with the phases held static, so that the loop can be cut
* at the amplifier output. Middlebrook's voltage and current injections at
* the cut give the loop gain. Each 1e15 H inductor only sets the operating
* point of a node that is floating at DC; it is open at every frequency
* the margin is read at.
.include ../cells/integrator.spice
.include ../cells/vinv_ref.spice
.param speed=0
.param phase1=1 phase2=0
.param vac=1 iac=0 vrefac=0 irefac=0

* ---- Supplies and static phases -------------------------------------------------
vdd    vdd   0 {vdd}
vspeed speed 0 {speed*vdd}
vp1    p1    0 {phase1*vdd}
vp1b   p1b   0 {(1-phase1)*vdd}
vp2    p2    0 {phase2*vdd}
vp2b   p2b   0 {(1-phase2)*vdd}

* ---- Drivers: input through 10 kOhm, DAC from its own cell -----------------------
vin    drive 0 {vdd/2}
xrin   drive vin 0 sky130_fd_pr__res_high_po_0p35 l=9
vbit   bitdrive 0 0
xrbit  bitdrive bit 0 sky130_fd_pr__res_high_po_1p41 l=3
xdac   bit dac vdd 0 dac
xref   vinv speed vdd 0 vinv_ref

* ---- Integrator network, cut at the amplifier output x ---------------------------
xamp    gate   x      speed vdd 0 inverter_amp
vprobe  y      x      dc 0 ac {vac}
iprobe  0      x      dc 0 ac {iac}

xsin    vin    bottom p1  p1b vdd 0 integrator_tgate
xsdac   dac    bottom p2  p2b vdd 0 integrator_tgate
xstop1  vinv   top    p1  p1b vdd 0 integrator_vswitch
xstop2  sum    top    p2  p2b vdd 0 integrator_vswitch
xdsum   sum    p2b    p2  vdd 0 integrator_dummy
xstrk1  gate   track  p1  p1b vdd 0 integrator_gswitch
xstrk2  vinv   track  p2  p2b vdd 0 integrator_vswitch
xdgate  gate   p1b    p1  vdd 0 integrator_gdummy

xcs     top    bottom sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf1    sum    y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf2    sum    y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf3    sum    y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf4    sum    y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch1    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch2    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch3    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch4    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct1    track  y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct2    track  y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct3    track  y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct4    track  y      sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

cwire_bottom bottom 0 12f
cwire_top    top    0 12f
cwire_sum    sum    0 6f
cwire_track  track  0 10f
cwire_gate   gate   0 4f
cwire_out    y      0 25f

* comparator on the output, with its own phases
xcmp    y bit_unused bitb_unused p1 p1b p2 p2b vdd 0 comparator

lgate   y      gate   1e15
lsum    sum    vinv   1e15

* ---- Vinv replica, cut at the legs' outputs ---------------------------------------
venable  enable  0 {speed*vdd}
venableb enableb 0 {(1-speed)*vdd}
vrprobe  ry rx dc 0 ac {vrefac}
irprobe  0  rx dc 0 ac {irefac}
xleg1  ry rx vdd    0       vdd 0 vinv_leg
xleg2  ry rx enable enableb vdd 0 vinv_leg
xleg3  ry rx enable enableb vdd 0 vinv_leg
xleg4  ry rx enable enableb vdd 0 vinv_leg
xleg5  ry rx enable enableb vdd 0 vinv_leg
xleg6  ry rx enable enableb vdd 0 vinv_leg
xleg7  ry rx enable enableb vdd 0 vinv_leg
xleg8  ry rx enable enableb vdd 0 vinv_leg
xleg9  ry rx enable enableb vdd 0 vinv_leg
xleg10 ry rx enable enableb vdd 0 vinv_leg
xleg11 ry rx enable enableb vdd 0 vinv_leg
xleg12 ry rx enable enableb vdd 0 vinv_leg
xleg13 ry rx enable enableb vdd 0 vinv_leg
xleg14 ry rx enable enableb vdd 0 vinv_leg
xleg15 ry rx enable enableb vdd 0 vinv_leg
xleg16 ry rx enable enableb vdd 0 vinv_leg
xhold1  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold2  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold3  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold4  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold5  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold6  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold7  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold8  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold9  ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xhold10 ry 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwire_ry ry 0 20f

.control
set num_threads=1
* p1 network
ac dec 20 100 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 10g
* p2 network
alterparam phase1=0
alterparam phase2=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 100 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 10g
* Vinv replica
alterparam vac=0
alterparam iac=0
alterparam vrefac=1
reset
ac dec 20 100 10g
alterparam vrefac=0
alterparam irefac=1
reset
ac dec 20 100 10g

let p1_tv = -ac1.v(x)/ac1.v(y)
let p1_ti = (1+ac2.i(vprobe))/(-ac2.i(vprobe))
let p2_tv = -ac3.v(x)/ac3.v(y)
let p2_ti = (1+ac4.i(vprobe))/(-ac4.i(vprobe))
let ref_tv = -ac5.v(rx)/ac5.v(ry)
let ref_ti = (1+ac6.i(vrprobe))/(-ac6.i(vrprobe))
setscale ac1.frequency
wrdata loop.txt real(p1_tv) imag(p1_tv) real(p1_ti) imag(p1_ti) real(p2_tv) imag(p2_tv) real(p2_ti) imag(p2_ti) real(ref_tv) imag(ref_tv) real(ref_ti) imag(ref_ti)
.endc
.end
