* ==========================================================================
* comparator.spice        Auto-zeroed preamplified latch comparator
* ==========================================================================

.subckt comparator in bit bitb p1 p1b p2 p2b vdd vss

* ---- Far-plate phases ----
* park puts the far plates on the rails from the rise of p1 to the rise of p2.
* Then join shorts them together, which leaves pre_in where it is, and only
* after that does join_d connect them to in. Each gate signal waits for the
* one before it, so the rails always let go before the far plates join, and
* the far plates leave the rails a whole non-overlap time after the auto-zero
* switch has opened.
xpark_na   park      p2        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_nb   park      join_f    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_pa   park_m    p2        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ L 0.5 against leakage at fast_hot
xpark_pb   park      join_f    park_m    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as park_pa
xpark_bn   park_b    park      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_bp   park_b    park      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xpark_dn   park_d    park_b    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_dp   park_d    park_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xjoin_na   join      p1        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_nb   join      park_d    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_pa   join_m    p1        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ L 0.5 against leakage at fast_hot
xjoin_pb   join      park_d    join_m    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as join_pa
xjoin_bn   join_b    join      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_bp   join_b    join      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xjoin_dn   join_d    join_b    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_dp   join_d    join_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xjoin_en   join_e    join_d    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_ep   join_e    join_d    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xjoin_fn   join_f    join_e    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xjoin_fp   join_f    join_e    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
* Estimated wire load until the block is drawn
cwire_park      park      vss   1f
cwire_park_b    park_b    vss   1f
cwire_join      join      vss   1f
cwire_join_b    join_b    vss   1f
cwire_join_d    join_d    vss   1f
cwire_join_e    join_e    vss   1f

* ---- Half-supply sampling pair ----
* With park the pair holds vdd and vss on its far plates; with join both far
* plates move to in, so pre_in moves by (in - vdd/2) scaled by the pair's share.
xrail_high far_high  park_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long, leaks 2.5 nA at fs 70 C
xrail_low  far_low   park      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ full drive from the rail
xcap_high  pre_in    far_high                      sky130_fd_pr__cap_mim_m3_1   w=2.1   l=2.1                                         $ 10 fF, kTC noise 0.5 mV
xcap_low   pre_in    far_low                       sky130_fd_pr__cap_mim_m3_1   w=2.1   l=2.1                                         $ matched to cap_high
* Estimated wire and bottom-plate load until the block is drawn
cwire_far_high  far_high  vss   2f
cwire_far_low   far_low   vss   2f
cwire_in        in        vss   2f

* ---- Input switches ----
* The short pair shares the rail charge of the far plates before the input
* pair closes, so the input pair only moves them by (in - vdd/2). Near
* mid-supply at slow_cold the sharing is slow, and pre_in still rises by tens
* of mV for a few hundred ns; the preamplifier must forget that within p2.
* Only far_low reaches in: an off lvt pfet whose source sits at vdd leaks
* 0.2 uA at fs 70 C.
xshort_n   far_high  join      far_low   vss       sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58  $ wide, since sharing is slowest near mid-supply
xshort_p   far_high  join_b    far_low   vdd       sky130_fd_pr__pfet_01v8_lvt  w=3     l=0.5   ad=0.87   as=0.87   pd=6.58  ps=6.58  $ L 0.5 cuts its p1 leak 10x
xin_n      far_low   join_d    in        vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the width of the first cut, as in_p
xin_p      far_low   join_e    in        vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as in_n

* ---- Preamplifier ----
xpre_n     pre_out   pre_in    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.6 forgets the far-plate kick within p2 at slow_cold
xpre_p     pre_out   pre_in    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.6   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ trip near mid-supply
* The half-size dummies, shorted on pre_in and clocked the other way, take back
* the channel charge and gate feedthrough of the switch when it opens.
xzero_n    pre_in    p1        pre_out   vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ settles pre_in in p1 at slow_cold
xzero_p    pre_in    p1b       pre_out   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.26  l=0.75  ad=0.365  as=0.365  pd=3.1   ps=3.1   $ holds pre_in 25 us at fs 70 C, settles at slow_cold
xzero_dn   pre_in    p1b       pre_in    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ half of zero_n
xzero_dp   pre_in    p1        pre_in    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.63  l=0.75  ad=0.183  as=0.183  pd=1.84  ps=1.84  $ half of zero_p
* Estimated wire load until the block is drawn
cwire_pre_out   pre_out   vss   1f

* ---- Regenerative latch ----
* In p2 a clocked copy of the preamplifier drives latch and the feedback
* inverter is off, so latch tracks the amplified input and pre_out sees gates
* only. The fall of p2 turns the copy off and the feedback on together.
xgain_ne   gain_n    p2        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ wide, keeps the trip of the copy
xgain_n    latch     pre_out   gain_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ copy of pre_n
xgain_p    latch     pre_out   gain_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.6   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ copy of pre_p
xgain_pe   gain_p    p2b       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ wide, L 0.5 against leakage in p1
xfwd_n     latch_b   latch     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 limits crowbar while latch tracks
xfwd_p     latch_b   latch     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ trip near mid-supply
xback_n    latch     latch_b   back_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_ne   back_n    p2b       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_p    latch     latch_b   back_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ balances back_n
xback_pe   back_p    p2        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ L 0.5 against leakage in p2
* Estimated wire load until the block is drawn
cwire_latch     latch     vss   1f
cwire_latch_b   latch_b   vss   1f

* ---- Hold ----
* The decision is kept as charge on held rather than in a second bistable:
* in whole-circuit runs a static set-reset latch here flipped within the one
* time step in which the regenerative latch crossed over in mid-p2, with its
* set and reset inputs high on both sides of the step. Outside p1 the keeper
* drives mid to the level of held, so the open switch between them carries no
* leakage, and no loop through held is closed in any phase.
xhbuf_n    hold_in   latch     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ keeps held's charge off the latch
xhbuf_p    hold_in   latch     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.68  l=0.5   ad=0.487  as=0.487  pd=3.7   ps=3.7   $ as hbuf_n, L 0.5 against leakage
xpass_n    mid       p1        hold_in   vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xpass_p    mid       p1b       hold_in   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xhold_n    held      p1        mid       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xhold_p    held      p1b       mid       vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xhold_c    held      vss                           sky130_fd_pr__cap_mim_m3_1   w=3.2   l=3.2                                         $ 20 fF
xkeep_pa   keep_p    bit       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak, off in p1
xkeep_pb   mid       p1        keep_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
xkeep_nb   mid       p1b       keep_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
xkeep_na   keep_n    bit       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as keep_pa
xbit_n     bit       held      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the DAC and level shifter
xbit_p     bit       held      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.68  l=0.5   ad=0.487  as=0.487  pd=3.7   ps=3.7   $ as bit_n, L 0.5 against leakage
xbitb_n    bitb      bit       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xbitb_p    bitb      bit       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
* Estimated wire load until the block is drawn
cwire_held      held      vss   1f
cwire_mid       mid       vss   1f
cwire_hold_in   hold_in   vss   1f
cwire_bit       bit       vss   2f
cwire_bitb      bitb      vss   2f

.ends comparator
