* ==========================================================================
* inverter_amp.spice      Sixteen-leg weak-inversion inverter amplifier
* ==========================================================================
* Every leg is the same cell, and vinv_ref repeats all sixteen with the same
* speed switching, so the reference follows the trip point in both modes.
* Leg 1 has its source switches tied on and its ps tie off. Legs 2 to 16
* follow speed.

* ---- One leg ----------------------------------------------------------------
.subckt inverter_leg in out on onb vdd vss
* The nfet is at L 0.8 for speed, since gm per unit of gate capacitance goes
* as 1/L^2 in weak inversion. The pfet is at L 1: at 0.8 V and 70 C the output
* range ends 0.2 V below vdd, where an L 0.8 pull-up's output conductance set
* the gain to 25.5 dB at fs. Every device but the pfet switch is one finger,
* written as drawn (layout/integrator.py) and as in vinv_leg. The kit bins by
* finger width, so the fingers must change in all three places together.
* The pull-up as one 5.4 um finger is weaker than as three of 1.8 um, so the
* nfet is 1.8 um wide rather than 0.9 um. The leg current then stays within
* 12 % of the three-finger leg's, the trip point is 29 mV to 41 mV lower, and
* the gain at fs, 0.8 V, 70 C is 28.2 dB.
xmn  out  in   ns   vss  sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.8  ad=0.522 as=0.522 pd=4.18  ps=4.18
xmp  out  in   ps   vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1.0  ad=1.566 as=1.566 pd=11.38 ps=11.38
* source switches, 3/0.15 in one finger and 9/0.25 in two. The two pfet
* fingers share their ps strip in the drawing, which puts half the junction
* of one 9 um finger on ps. An off leg's tie must charge that junction as out
* moves. The pfet switch is standard threshold. A low-threshold one leaked
* 2 uA through the fifteen disabled legs at fs, 0.8 V, 70 C and lifted the
* slow-mode trip point to 0.66 V, where the gain was 20 dB.
xsn  ns   on   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xsp1 ps   onb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58  ps=9.58
xsp2 ps   onb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58  ps=9.58
* ps tie, on while the leg is off. Without it an off leg's ps follows out
* only through its pull-up at a negative Vsg. After a falling step in slow
* mode at fast_hot, ps still lagged out by 38 mV at the end of p2, and its
* coupling to the gate moved out by 0.8 mV over the next 50 us. Standard
* threshold, so the tie leaks little while its leg is on.
xtie ps   on   out  vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
.ends inverter_leg

* ---- Amplifier ---------------------------------------------------------------
.subckt inverter_amp in out speed vdd vss
* speed inverter
xmsn speedb speed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsp speedb speed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

xleg1  in out vdd   vss    vdd vss inverter_leg
xleg2  in out speed speedb vdd vss inverter_leg
xleg3  in out speed speedb vdd vss inverter_leg
xleg4  in out speed speedb vdd vss inverter_leg
xleg5  in out speed speedb vdd vss inverter_leg
xleg6  in out speed speedb vdd vss inverter_leg
xleg7  in out speed speedb vdd vss inverter_leg
xleg8  in out speed speedb vdd vss inverter_leg
xleg9  in out speed speedb vdd vss inverter_leg
xleg10 in out speed speedb vdd vss inverter_leg
xleg11 in out speed speedb vdd vss inverter_leg
xleg12 in out speed speedb vdd vss inverter_leg
xleg13 in out speed speedb vdd vss inverter_leg
xleg14 in out speed speedb vdd vss inverter_leg
xleg15 in out speed speedb vdd vss inverter_leg
xleg16 in out speed speedb vdd vss inverter_leg

.ends inverter_amp
