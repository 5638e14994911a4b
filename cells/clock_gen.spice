* ==========================================================================
* clock_gen.spice         Non-overlapping two-phase clock with early phases
* ==========================================================================

* ---- Gates -------------------------------------------------------------------
.subckt clock_gen_inverter in out vdd vss
* light chain stage; pfet L 0.5 cuts its leakage at fast_hot six-fold
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends clock_gen_inverter

.subckt clock_gen_nand a b out vdd vss
* series pair doubled to match one chain pull-down
xmna out a  mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnb mid b  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpa out a  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpb out b  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends clock_gen_nand

.subckt clock_gen_delay in out vdd vss
* L 2: two stages give a 7.5 ns gap at fast_hot, 30 ns at slow_cold
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clock_gen_delay

.subckt clock_gen_driver in out vdd vss
* fan-out 3 into the output stage
xmn1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xmp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.5  ad=0.725 as=0.725 pd=5.58  ps=5.58
* 150 fF: rise 4.1 ns, fall 2.2 ns at slow_cold
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
.ends clock_gen_driver

* ---- Generator ---------------------------------------------------------------
.subckt clock_gen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss
* input buffer
xin1  clk    clkb_i vdd vss clock_gen_inverter
xin2  clkb_i clk_i  vdd vss clock_gen_inverter

* phase 1 chain
* The delay stage between the early and late taps keeps each early output fully open
* before its late output starts to fall, at every corner.
xnand1 clk_i  done2 n1 vdd vss clock_gen_nand
xa11   n1  a11 vdd vss clock_gen_inverter
xa12   a11 a12 vdd vss clock_gen_delay
xa13   a12 a13 vdd vss clock_gen_inverter
xd1eb  n1  p1eb vdd vss clock_gen_driver
xd1e   a11 p1e  vdd vss clock_gen_driver
xd1b   a12 p1b  vdd vss clock_gen_driver
xd1    a13 p1   vdd vss clock_gen_driver

* phase 2 chain
xnand2 clkb_i done1 n2 vdd vss clock_gen_nand
xa21   n2  a21 vdd vss clock_gen_inverter
xa22   a21 a22 vdd vss clock_gen_delay
xa23   a22 a23 vdd vss clock_gen_inverter
xd2eb  n2  p2eb vdd vss clock_gen_driver
xd2e   a21 p2e  vdd vss clock_gen_driver
xd2b   a22 p2b  vdd vss clock_gen_driver
xd2    a23 p2   vdd vss clock_gen_driver

* ---- Non-overlap feedback ----------------------------------------------------
* Each phase is sensed at its own late output, so the gap holds whatever the switches load.
xs1   p1  f11  vdd vss clock_gen_inverter
xf12  f11 f12  vdd vss clock_gen_delay
xf13  f12 done1 vdd vss clock_gen_delay
xs2   p2  f21  vdd vss clock_gen_inverter
xf22  f21 f22  vdd vss clock_gen_delay
xf23  f22 done2 vdd vss clock_gen_delay

* estimated wire loads of the nets crossing between the halves, until the block is drawn
cwire_done1  done1  vss 2f
cwire_done2  done2  vss 2f
cwire_clk_i  clk_i  vss 2f
cwire_clkb_i clkb_i vss 2f
.ends clock_gen
