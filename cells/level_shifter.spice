* ==========================================================================
* level_shifter.spice     Analog supply to 1.8 V logic level shifter
* ==========================================================================

.subckt level_shifter in out vdd vdd_logic vss
* input complement on vdd, pfet L 1 for low leakage at fast_hot
xmni inb in  vss       vss       sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpi inb in  vdd       vdd       sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Latch -------------------------------------------------------------------
* pull-downs win at ss, vdd 0.8 V, vdd_logic 1.98 V; L 0.25 leaks a sixth of L 0.15
xmn1 xb  in  vss       vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmn2 x   inb vss       vss       sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
* long and narrow to lose the contention
xmp1 xb  x   vdd_logic vdd_logic sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 x   xb  vdd_logic vdd_logic sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Output ------------------------------------------------------------------
* one buf_2 input
xmno out xb  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpo out xb  vdd_logic vdd_logic sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends level_shifter
