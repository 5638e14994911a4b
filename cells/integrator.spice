* ==========================================================================
* integrator.spice        Correlated-double-sampling inverter integrator
* ==========================================================================
* CH keeps the amplifier's input error from p1 and sits in series with its
* input in p2, so the error cancels. CF has no switch in series.

* ---- Transmission gate ---------------------------------------------------------
.subckt integrator_tgate a b on onb vdd vss
* W/L 133 nfet and 56 pfet: under 1 MOhm across 0.08 V to 0.72 V at slow_cold.
* Written in 2 um fingers as drawn: ten of the nfet, fourteen of the pfet.
xn1  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn9  a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn10 a    on   b    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5: at L 0.35 the off DAC switch leaks 0.7 uA into the sampled input at fast_hot
xp1  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9  a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12 a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13 a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp14 a    onb  b    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integrator_tgate

* ---- Switch at a vinv node -------------------------------------------------------
.subckt integrator_vswitch a b boost vss
* Gate at 1.7 vdd, so a minimum nfet is a few kOhm at slow_cold and its
* channel charge stays near 0.3 fC. A pfet near vinv would be off.
xn a boost b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends integrator_vswitch

* ---- Boosted clock -----------------------------------------------------------------
.subckt integrator_booster on onb boost vdd vss
* The pump node sits at vdd while the phase is low and is lifted by vdd
* through cpump while it is high. Every charge comes from vdd, none from a
* switch terminal, so nothing is taken from CF.

* local complement; drives both output devices
xinvn  phaseb on     vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp  phaseb on     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* The plate driver is NOR(phaseb, onb). It rises only after the output pfet
* is on, and falls on onb, one stage ahead of on, so the pump node drops
* before the pull-down is enabled and the two never fight.
xnorna lift   phaseb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnornb lift   onb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorpa norm   onb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5  ad=0.487 as=0.487 pd=3.7  ps=3.7
xnorpb lift   phaseb norm  vdd   sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5  ad=0.487 as=0.487 pd=3.7  ps=3.7

* 100 fF pump capacitor, metal 3 plate on the driven side. 50 fF lifted the
* pump node to only 1.18 V at fs, 0.8 V, 70 C against its 25 fF of wiring, too
* little for the Vinv-node switches at a Vinv of 0.58 V in fast mode.
xcpump pump   lift   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* Recharge pfet, gated by the output, so it conducts only while the output
* is low. Standard threshold: an lvt device here leaks the boosted node
* down by 0.5 V in 12 us at fast_hot. Both pfets sit in the pump node's well.
xchg   pump   boost  vdd   pump  sky130_fd_pr__pfet_01v8     w=1.5  l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage between the pump node and vss
* lvt pfet, L 1: lifts the output to vdd before the plate rises at slow_cold
xoutp  boost  phaseb pump  pump  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xoutn  boost  phaseb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends integrator_booster

* ---- Switched-capacitor network ----------------------------------------------------
.subckt integrator_network vin dac vinv gate sum out p1 p1b p2 p2b p1e_boost p2e_boost vdd vss

* bottom-plate switches, late phases
xsin    vin    bottom p1  p1b  vdd vss integrator_tgate
xsdac   dac    bottom p2  p2b  vdd vss integrator_tgate

* top-plate switches, early phases; CS and CH share the top plate node
xstop1  vinv   top    p1e_boost vss integrator_vswitch
xstop2  sum    top    p2e_boost vss integrator_vswitch

* CT switches
xstrk1  gate   track  p1e_boost vss integrator_vswitch
xstrk2  vinv   track  p2e_boost vss integrator_vswitch

* CS, one 100 fF unit
xcs     top    bottom sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* CF = 4 CS, no switch in series
xcf1    sum    out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf2    sum    out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf3    sum    out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf4    sum    out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* CH = CT = 4 CS, metal 3 plates on the driven side
xch1    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch2    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch3    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xch4    gate   top    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct1    track  out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct2    track  out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct3    track  out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xct4    track  out    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends integrator_network

* ---- Integrator ------------------------------------------------------------------
.subckt integrator vin dac vinv out p1 p1b p2 p2b p1e p1eb p2e p2eb speed vdd vss
* Each boosted gate falls through vinv within 0.3 ns of its early phase, so
* the top-plate switches open 6 ns (fast_hot) to 27 ns (slow_cold) before
* the late phases that open the bottom plate.
xboost1 p1e p1eb p1e_boost vdd vss integrator_booster
xboost2 p2e p2eb p2e_boost vdd vss integrator_booster
xnet    vin dac vinv gate sum out p1 p1b p2 p2b p1e_boost p2e_boost vdd vss integrator_network
xamp    gate out speed vdd vss inverter_amp
.ends integrator
