* ==========================================================================
* comparator.spice        Auto-zeroed preamplified latch comparator
* ==========================================================================

.subckt comparator in bit bitb p1 p1b p2 p2b vdd vss

* ---- Late phases ----
* The far-plate switches open 10 ns (fast_hot) to 50 ns (slow_cold) after p1
* and p2 fall, once the pfet of the auto-zero switch is surely off, so their
* charge never reaches pre_in. They close 7 ns to 16 ns late.
xslow1_n   p1_slow   p1        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ rise of p1_late 7 ns late at fast_hot
xslow1_p   p1_slow   p1        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=3     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ fall of p1_late 10 ns late at fast_hot
xslow1_c   p1_slow   vss                           sky130_fd_pr__cap_mim_m3_1   w=1.4   l=1.4                                         $ 5 fF delay load
xlate1_n   p1_late   p1_slow   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate1_p   p1_late   p1_slow   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate1b_n  p1b_late  p1_late   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate1b_p  p1b_late  p1_late   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xslow2_n   p2_slow   p2        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ rise of p2_late 7 ns late at fast_hot
xslow2_p   p2_slow   p2        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=3     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ fall of p2_late 10 ns late at fast_hot
xslow2_c   p2_slow   vss                           sky130_fd_pr__cap_mim_m3_1   w=1.4   l=1.4                                         $ 5 fF delay load
xlate2_n   p2_late   p2_slow   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate2_p   p2_late   p2_slow   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate2b_n  p2b_late  p2_late   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xlate2b_p  p2b_late  p2_late   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum

* ---- Half-supply sampling pair ----
* In p1 the pair holds vdd and vss on its far plates; in p2 both far plates
* move to in, so pre_in moves by (in - vdd/2) scaled by the pair's share.
xrail_high far_high  p1b_late  vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long, leaks 2.5 nA at fs 70 C
xrail_low  far_low   p1_late   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ full drive from the rail
xcap_high  pre_in    far_high                      sky130_fd_pr__cap_mim_m3_1   w=2.1   l=2.1                                         $ 10 fF, kTC noise 0.5 mV
xcap_low   pre_in    far_low                       sky130_fd_pr__cap_mim_m3_1   w=2.1   l=2.1                                         $ matched to cap_high
* Estimated wire and bottom-plate load until the block is drawn
cwire_far_high  far_high  vss   2f
cwire_far_low   far_low   vss   2f
cwire_in        in        vss   2f

* ---- Input switches ----
* The short pair shares the rail charge of the far plates at once, so the input
* pair only has to move them by (in - vdd/2). Only far_low reaches in: an off
* lvt pfet whose source sits at vdd leaks 0.2 uA at fs 70 C.
xshort_n   far_high  p2_late   far_low   vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ strong while one side sits at a rail
xshort_p   far_high  p2b_late  far_low   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ L 0.5 cuts its p1 leak 10x
xin_n      far_low   p2_late   in        vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 4 Mohm with in_p at mid-supply, slow_cold
xin_p      far_low   p2b_late  in        vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 4 Mohm with in_n at mid-supply, slow_cold

* ---- Preamplifier ----
xpre_n     pre_out   pre_in    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 70 nA at typical, gain 50
xpre_p     pre_out   pre_in    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=1     ad=0.244  as=0.244  pd=2.26  ps=2.26  $ trip near mid-supply
* The half-size dummies, shorted on pre_in and clocked the other way, take back
* the channel charge and gate feedthrough of the switch when it opens.
xzero_n    pre_in    p1        pre_out   vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ settles pre_in in p1 at slow_cold
xzero_p    pre_in    p1b       pre_out   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.26  l=0.75  ad=0.365  as=0.365  pd=3.1   ps=3.1   $ holds pre_in 25 us at fs 70 C, settles at slow_cold
xzero_dn   pre_in    p1b       pre_in    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ half of zero_n
xzero_dp   pre_in    p1        pre_in    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.63  l=0.75  ad=0.183  as=0.183  pd=1.84  ps=1.84  $ half of zero_p

* Estimated wire load until the block is drawn
cwire_pre_out   pre_out   vss   1f

* ---- Latch ----
* A clocked copy of the preamplifier drives the latch in p2 instead of a sample
* switch, so pre_out sees gates only and the last decision is never shared back
* onto it. The feedback inverter closes the loop in p1. The copy is enabled by
* p2 and its delayed copy together, so it lets go of the latch as p2 falls but
* takes it only well after p1 has fallen and the hold has closed.
xgain_ne   gain_n    p2        gain_nl   vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series as wide as one, keeps the trip of the copy
xgain_nl   gain_nl   p2_late   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as gain_ne
xgain_n    latch     pre_out   gain_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ copy of pre_n
xgain_p    latch     pre_out   gain_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=1     ad=0.244  as=0.244  pd=2.26  ps=2.26  $ copy of pre_p
xgain_pe   gain_p    p2b       gain_pl   vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=1     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series as wide as one, long against p1 leak
xgain_pl   gain_pl   p2b_late  vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=1     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as gain_pe
xfwd_n     latch_b   latch     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xfwd_p     latch_b   latch     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_n    latch     latch_b   back_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_ne   back_n    p1        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_p    latch     latch_b   back_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xback_pe   back_p    p1b       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long against p2 leak onto latch

* ---- Hold ----
xset_na    set_b     p1        set_m     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xset_nb    set_m     latch     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xset_pa    set_b     p1        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xset_pb    set_b     latch     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xreset_na  reset_b   p1        reset_m   vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xreset_nb  reset_m   latch_b   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xreset_pa  reset_b   p1        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xreset_pb  reset_b   latch_b   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xbit_na    bit       set_b     bit_m     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbit_nb    bit_m     bitb      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbit_pa    bit       set_b     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbit_pb    bit       bitb      vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbitb_na   bitb      reset_b   bitb_m    vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbitb_nb   bitb_m    bit       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbitb_pa   bitb      reset_b   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
xbitb_pb   bitb      bit       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives 10 fF
* Estimated wire load until the block is drawn
cwire_bit       bit       vss   2f
cwire_bitb      bitb      vss   2f

.ends comparator
