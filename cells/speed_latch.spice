* ==========================================================================
* speed_latch.spice       Speed pin flip-flop, changes at p1e rise
* ==========================================================================
* The master samples the pin in p2 and the slave samples the master at the
* rise of p1e, so the amplifier's new trip point is held on CH by a whole p1
* before any p2 integrates with it. Each stage holds its level as charge on a
* MIM capacitor rather than in a bistable: a static flip-flop here flipped its
* slave within one time step at a clock rise in whole-circuit runs. Both
* stages are refreshed every cycle, so from power-up the output takes the
* pin's level at the first rise of p1e after a p2.

* ---- Sample-and-hold stage ----
* While the switches are open the keeper drives mid to the level of held, so
* the inner switch has no voltage across it and held keeps its charge however
* far in has moved. The keeper is off whenever the switches conduct, so no
* loop through held is closed in any phase.
.subckt speed_latch_stage in held_b on onb vdd vss
xouter_n   mid       on        in        vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xouter_p   mid       onb       in        vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5: 10 nA off at fast_hot, not 140 nA
xinner_n   held      on        mid       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xinner_p   held      onb       mid       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as outer_p
xhold_c    held      vss                           sky130_fd_pr__cap_mim_m3_1   w=3.2   l=3.2                                         $ 20 fF
xbuf_n     held_b    held      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xbuf_p     held_b    held      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ L 0.5 against leakage at fast_hot
xkeep_pa   keep_p    held_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak, off while sampling
xkeep_pb   mid       on        keep_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
xkeep_nb   mid       onb       keep_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
xkeep_na   keep_n    held_b    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
* Estimated wire load until the block is drawn
cwire_mid       mid       vss   1f
cwire_held      held      vss   1f
cwire_held_b    held_b    vss   1f
.ends speed_latch_stage

* ---- Flip-flop ----
.subckt speed_latch speed p2 p2b p1e p1eb latched vdd vss
xin_n      speed_b   speed     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeps switch charge off the pin
xin_p      speed_b   speed     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ L 0.5 against leakage at fast_hot

xmaster    speed_b   master    p2        p2b       vdd       vss       speed_latch_stage
xslave     master    slave_b   p1e       p1eb      vdd       vss       speed_latch_stage

* output driver for legs 2 to 16 of the amplifier and the replica
xout_n     latched   slave_b   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ gates of the legs' source switches
xout_p     latched   slave_b   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.68  l=0.5   ad=0.487  as=0.487  pd=3.7   ps=3.7   $ as out_n, L 0.5 against leakage

* Estimated wire load until the block is drawn
cwire_speed_b   speed_b   vss   1f
cwire_master    master    vss   2f
.ends speed_latch
