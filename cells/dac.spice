* ==========================================================================
* dac.spice               One-bit feedback reference driver
* ==========================================================================

.subckt dac bit dac vdd vss
* input inverter, 5 fF on bit
xmn1 bitb bit  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp1 bitb bit  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
* plate driver, 130 fF settled to 0.1 % in 50 ns at slow_cold
xmn2 dac  bitb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 dac  bitb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends dac
