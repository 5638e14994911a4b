fagusdelta loop bench
* ==========================================================================
* loop.sp                 Phase margins of the integrator and Vinv loops
* ==========================================================================
* The integrator's own network and amplifier cells are joined here with the
* phases held static, and the loop is cut at the amplifier output. Middlebrook's
* voltage and current injections at the cut give the loop gain. Each 1e15 H
* inductor only sets the operating point of a node that is floating at DC (the
* gate in p2, the summing node in p1 and p2). It is open at every frequency
* the margin is read at.
.include ../cells/integrator.spice
.include ../cells/vinv_ref.spice
.param speed=0
.param phase1=1 phase2=0
.param vac=1 iac=0 vrefac=0 irefac=0
* The boosters reach 1.73 vdd at slow_cold and 1.59 vdd at fast_hot in the
* modulator, so the switch gates are held a little lower.
.param boost={1.55*vdd}

* ---- Supplies and static phases -------------------------------------------------
vdd    vdd   0 {vdd}
vspeed speed 0 {speed*vdd}
vp1    p1    0 {phase1*vdd}
vp1b   p1b   0 {(1-phase1)*vdd}
vp2    p2    0 {phase2*vdd}
vp2b   p2b   0 {(1-phase2)*vdd}
vp1e   p1e   0 {phase1*vdd}
vp1eb  p1eb  0 {(1-phase1)*vdd}
vp2e   p2e   0 {phase2*vdd}
vp2eb  p2eb  0 {(1-phase2)*vdd}
vb1    p1e_boost 0 {phase1*boost}
vb2    p2e_boost 0 {phase2*boost}

* ---- Drivers: input through 10 kOhm, DAC from its own cell -----------------------
vin    drive 0 {vdd/2}
xrin   drive vin 0 sky130_fd_pr__res_high_po_0p35 l=9
vbit   bitdrive 0 0
xrbit  bitdrive bit 0 sky130_fd_pr__res_high_po_1p41 l=3
xdac   bit dac vdd 0 dac
xref   vinv speed vdd 0 vinv_ref

* ---- Integrator, cut between its amplifier output x and its network y -----------
xnet    vin dac vinv gate sum y p1 p1b p2 p2b p1e_boost p2e_boost vdd 0 integrator_network
xamp    gate x speed vdd 0 inverter_amp
vprobe  y    x dc 0 ac {vac}
iprobe  0    x dc 0 ac {iac}

* comparator on the output, with its own phases, and the wire between them
xcmp    y bit_unused bitb_unused p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 comparator
cwire_out y 0 10f

* Wiring of the drawn core, which these schematic subcircuits lack, lumped from
* Magic's extraction of layout/integrator.py with its single-finger legs and ps
* ties: gate 81 fF in all, of which 20 fF to out and 21 fF to top (beside CH,
* left out here); out 149 fF, of which 19 fF to sum and 20 fF to track (beside
* CF and CT, left out); sum 37 fF, of which 19 fF to out. Couplings to other
* nets are taken to ground.
cdrawn_go   gate y   20f
cdrawn_gate gate 0   40f
cdrawn_out  y    0   90f
cdrawn_sum  sum  0   17f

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
