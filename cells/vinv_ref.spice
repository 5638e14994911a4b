* ==========================================================================
* vinv_ref.spice          Self-biased replica of the amplifier legs
* ==========================================================================
* Sixteen legs drawn like the amplifier's, with the same speed switching, so
* the replica leaks like the amplifier in slow mode at fast_hot as well.

* ---- One replica leg ---------------------------------------------------------
.subckt vinv_leg in out on onb vdd vss
* the same devices and fingers as inverter_leg and the drawn legs
xmn  out  in   ns   vss  sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.8  ad=0.522 as=0.522 pd=4.18  ps=4.18
xmp  out  in   ps   vdd  sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1.0  ad=1.566 as=1.566 pd=11.38 ps=11.38
xsn  ns   on   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xsp1 ps   onb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58  ps=9.58
xsp2 ps   onb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58  ps=9.58
xtie ps   on   out  vdd  sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
.ends vinv_leg

* ---- Reference ---------------------------------------------------------------
.subckt vinv_ref vinv speed vdd vss
xmsn speedb speed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsp speedb speed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

xleg1  vinv vinv vdd   vss    vdd vss vinv_leg
xleg2  vinv vinv speed speedb vdd vss vinv_leg
xleg3  vinv vinv speed speedb vdd vss vinv_leg
xleg4  vinv vinv speed speedb vdd vss vinv_leg
xleg5  vinv vinv speed speedb vdd vss vinv_leg
xleg6  vinv vinv speed speedb vdd vss vinv_leg
xleg7  vinv vinv speed speedb vdd vss vinv_leg
xleg8  vinv vinv speed speedb vdd vss vinv_leg
xleg9  vinv vinv speed speedb vdd vss vinv_leg
xleg10 vinv vinv speed speedb vdd vss vinv_leg
xleg11 vinv vinv speed speedb vdd vss vinv_leg
xleg12 vinv vinv speed speedb vdd vss vinv_leg
xleg13 vinv vinv speed speedb vdd vss vinv_leg
xleg14 vinv vinv speed speedb vdd vss vinv_leg
xleg15 vinv vinv speed speedb vdd vss vinv_leg
xleg16 vinv vinv speed speedb vdd vss vinv_leg

* hold capacitor, 1 pF in ten units. 50 fC drawn at slow_cold kicks vinv by
* about 31 mV, and the legs bring it back within 15 uV by the end of a phase
* in either mode.
xchold1  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold2  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold3  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold4  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold5  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold6  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold7  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold8  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold9  vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xchold10 vinv vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* estimated wire load of the vinv rail to the integrator
cwire_vinv vinv vss 20f
.ends vinv_ref
