* ==========================================================================
* comparator.spice        Auto-zeroed preamplified latch comparator
* ==========================================================================

.subckt comparator in bit bitb p1 p1b p2 p2b vdd vss

* ---- Late phases ----
* The far-plate switches open 10 ns (fast_hot) to 50 ns (slow_cold) after p1
* and p2 fall, once the pfet of the auto-zero switch is surely off, so their
* charge never reaches pre_in. They close only 3 ns to 5 ns late.
xslow1_n   p1_slow   p1        vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rise of p1_late 7 ns late at fast_hot
xslow1_p   p1_slow   p1        vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fall of p1_late 10 ns late at fast_hot
xslow1_c   p1_slow   vss       sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 5 fF delay load
xlate1_n   p1_late   p1_slow   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate1_p   p1_late   p1_slow   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate1b_n  p1b_late  p1_late   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate1b_p  p1b_late  p1_late   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xslow2_n   p2_slow   p2        vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rise of p2_late 7 ns late at fast_hot
xslow2_p   p2_slow   p2        vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fall of p2_late 10 ns late at fast_hot
xslow2_c   p2_slow   vss       sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 5 fF delay load
xlate2_n   p2_late   p2_slow   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate2_p   p2_late   p2_slow   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate2b_n  p2b_late  p2_late   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xlate2b_p  p2b_late  p2_late   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ---- Half-supply sampling pair ----
* In p1 the pair holds vdd and vss on its far plates; in p2 both far plates
* move to in, so pre_in moves by (in - vdd/2) scaled by the pair's share.
xrail_high  far_high  p1b_late  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, leaks 2.5 nA at fs 70 C
xrail_low   far_low   p1_late   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ full drive from the rail
xcap_high   pre_in    far_high  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, kTC noise 0.5 mV
xcap_low    pre_in    far_low   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ matched to cap_high
* Estimated wire and bottom-plate load until the block is drawn
cwire_far_high  far_high  vss  2f
cwire_far_low   far_low   vss  2f
cwire_in        in        vss  2f

* ---- Input switches ----
* The short pair shares the rail charge of the far plates at once, so the input
* pair only has to move them by (in - vdd/2). Only far_low reaches in: an off
* lvt pfet whose source sits at vdd leaks 0.2 uA at fs 70 C.
xshort_n  far_high  p2_late   far_low  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong while one side sits at a rail
xshort_p  far_high  p2b_late  far_low  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 cuts its p1 leak 10x
xin_n     far_low   p2_late   in       vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Mohm with in_p at mid-supply, slow_cold
xin_p     far_low   p2b_late  in       vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 Mohm with in_n at mid-supply, slow_cold

* ---- Preamplifier ----
xpre_n   pre_out  pre_in  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 70 nA at typical, gain 50
xpre_p   pre_out  pre_in  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ trip near mid-supply
* The half-size dummies, shorted on pre_in and clocked the other way, take back
* the channel charge and gate feedthrough of the switch when it opens.
xzero_n   pre_in   p1      pre_out  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ settles pre_in in p1 at slow_cold
xzero_p   pre_in   p1b     pre_out  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.5: leak at fs 70 C 10x below L 0.35
xzero_dn  pre_in   p1b     pre_in   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of zero_n
xzero_dp  pre_in   p1      pre_in   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of zero_p

* Estimated wire load until the block is drawn
cwire_pre_out  pre_out  vss  1f

* ---- Latch ----
* The input stage copies the preamplifier so the trip points track, and drives
* the latch in p2 only; pre_out sees gates alone, so no earlier decision is
* shared back onto it. The clocked feedback inverter closes the loop in p1.
xgain_ne  gain_n   p2       vss      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, keeps the trip of the copy
xgain_n   latch    pre_out  gain_n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of pre_n
xgain_p   latch    pre_out  gain_p   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copy of pre_p
xgain_pe  gain_p   p2b      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide for the trip, long against p1 leak
xfwd_n    latch_b  latch    vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xfwd_p    latch_b  latch    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xback_n   latch    latch_b  back_n   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xback_ne  back_n   p1       vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xback_p   latch    latch_b  back_p   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xback_pe  back_p   p1b      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against p2 leak onto latch

* ---- Hold ----
* set_b and reset_b pass the decision in p1 only; the NAND pair holds it
* through p2.
xset_na   set_b    p1       set_m    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xset_nb   set_m    latch    vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xset_pa   set_b    p1       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xset_pb   set_b    latch    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreset_na reset_b  p1       reset_m  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreset_nb reset_m  latch_b  vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreset_pa reset_b  p1       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreset_pb reset_b  latch_b  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xbit_na   bit      set_b    bit_m    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbit_nb   bit_m    bitb     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbit_pa   bit      set_b    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbit_pb   bit      bitb     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbitb_na  bitb     reset_b  bitb_m   vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbitb_nb  bitb_m   bit      vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbitb_pa  bitb     reset_b  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
xbitb_pb  bitb     bit      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 10 fF
* Estimated wire load until the block is drawn
cwire_bit   bit   vss  2f
cwire_bitb  bitb  vss  2f

.ends comparator
