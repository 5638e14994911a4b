* ==========================================================================
* integrator.spice        Correlated-double-sampling inverter integrator
* ==========================================================================
* CH keeps the amplifier's input error from p1 and sits in series with its
* input in p2, so the error cancels. CF has no switch in series.

* ---- Transmission gate ---------------------------------------------------------
.subckt integrator_tgate a b on onb vdd vss
* W/L 133 nfet and 57 pfet: under 1 MOhm across 0.08 V to 0.72 V at slow_cold
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends integrator_tgate

* ---- Switch at a vinv node -------------------------------------------------------
.subckt integrator_vswitch a b on onb vdd vss
* near 0.4 V at slow_cold the long nfet and the pfet share the load
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1    ad=2.9 as=2.9 pd=20.58 ps=20.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends integrator_vswitch

* ---- Gate switch -------------------------------------------------------------------
.subckt integrator_gswitch a b on onb vdd vss
* W 3: the p1 loop keeps 60 degrees at slow_cold; the dummy takes its charge
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends integrator_gswitch

.subckt integrator_gdummy a on onb vdd vss
xn a on  a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5  ad=0.435 as=0.435 pd=3.58 ps=3.58
xp a onb a vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends integrator_gdummy

* ---- Half-size dummy -------------------------------------------------------------
.subckt integrator_dummy a on onb vdd vss
xn a on  a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xp a onb a vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends integrator_dummy

* ---- Integrator ------------------------------------------------------------------
.subckt integrator vin dac vinv out p1 p1b p2 p2b p1e p1eb p2e p2eb speed vdd vss

* bottom-plate switches, late phases
xsin    vin    bottom p1  p1b  vdd vss integrator_tgate
xsdac   dac    bottom p2  p2b  vdd vss integrator_tgate

* top-plate switches, early phases; CS and CH share the top plate node.
* The top plate has no dummy: the vinv side takes most of the first switch's
* charge, and a half-size dummy there moved the offset by 30 mV at typical.
xstop1  vinv   top    p1e p1eb vdd vss integrator_vswitch
xstop2  sum    top    p2e p2eb vdd vss integrator_vswitch
xdsum   sum    p2eb p2e vdd vss integrator_dummy

* CT switches: the one at the gate is small, since its charge stays on the gate
xstrk1  gate   track  p1e p1eb vdd vss integrator_gswitch
xstrk2  vinv   track  p2e p2eb vdd vss integrator_vswitch
xdgate  gate   p1eb p1e vdd vss integrator_gdummy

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

xamp    gate   out    speed vdd vss inverter_amp

* estimated wire loads, including the MIM bottom plates on metal 3
cwire_bottom bottom vss 12f
cwire_top    top    vss 12f
cwire_sum    sum    vss 6f
cwire_track  track  vss 10f
cwire_gate   gate   vss 4f
cwire_out    out    vss 15f
.ends integrator
