* ==========================================================================
* comparator.spice        Auto-zeroed preamplified comparator with a charge hold
* ==========================================================================

* ---- Boosted gate ------------------------------------------------------------
.subckt comparator_booster on onb boost vdd vss
* Output at 1.7 vdd while on is high and at vss otherwise, pumped from vdd as
* in the integrator's booster.
xinvn  phaseb on     vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xinvp  phaseb on     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ L 0.5 against leakage at fast_hot

* The plate rises only after the output pfet is on and falls on onb, one
* stage ahead of on, so the pump node drops before the pull-down turns on.
xnorna lift   phaseb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the integrator's booster
xnornb lift   onb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xnorna
xnorpa norm   onb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5  ad=0.487 as=0.487 pd=3.7  ps=3.7   $ series pair, twice the width
xnorpb lift   phaseb norm  vdd   sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5  ad=0.487 as=0.487 pd=3.7  ps=3.7   $ as xnorpa
xcpump pump   lift   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                                                   $ 25 fF against about 5 fF of load
* Standard threshold: an lvt recharge pfet leaks the boosted node down at fast_hot
xchg   pump   boost  vdd   pump  sky130_fd_pr__pfet_01v8     w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ recharges pump in the low half
xoutp  boost  phaseb pump  pump  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ L 1 against leakage from pump
xoutn  boost  phaseb vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ L 0.5 against leakage from boost
* Estimated wire load until the block is drawn
cwire_lift   lift   vss 1f
cwire_boost  boost  vss 1f
.ends comparator_booster

.subckt comparator in bit bitb p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* ---- Far-plate phases ----
* Each far-plate gate follows one phase line, so no state is held through a
* non-overlap gap (design notes 12.5). The rails let go of the far plates
* after a buffered fall of p1, once p1e has opened the auto-zero switch, and
* the short closes before the input pair.
xpark_bn   park_b    p1        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_bp   park_b    p1        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xpark_n    park      park_b    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xpark_p    park      park_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xshort_on  p2e       p2eb      short_gate vdd      vss       comparator_booster
* Estimated wire load until the block is drawn
cwire_park      park      vss   1f
cwire_park_b    park_b    vss   1f

* ---- Half-supply sampling pair ----
* In p1 the pair holds vdd and vss on its far plates; in p2 both far plates
* move to in, so pre_in moves by (in - vdd/2) scaled by the pair's share.
xrail_high far_high  park_b    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long, leaks 2.5 nA at fs 70 C
xrail_low  far_low   park      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ full drive from the rail
xcap_high  pre_in    far_high                      sky130_fd_pr__cap_mim_m3_1   w=3.8   l=3.8                                         $ 30 fF, 0.88 of the input reaches pre_in
xcap_low   pre_in    far_low                       sky130_fd_pr__cap_mim_m3_1   w=3.8   l=3.8                                         $ matched to cap_high
* Estimated wire and bottom-plate load until the block is drawn
cwire_far_high  far_high  vss   2f
cwire_far_low   far_low   vss   2f
cwire_in        in        vss   2f

* ---- Input switches ----
* The short shares the rail charge of the far plates before the input pair
* closes, so the input pair only moves them by (in - vdd/2). Its gate is
* pumped, because an lvt pair near mid-supply is slow at slow_cold and leaks at
* fs 70 C. Only far_low reaches in, for the same leakage.
xshort     far_high  short_gate far_low  vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ kOhms with its gate pumped
xin_n      far_low   p2        in        vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the width of the first cut, as in_p
xin_p      far_low   p2b       in        vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as in_n

* ---- Preamplifier ----
xpre_n     pre_out   pre_in    vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.6 forgets the far-plate kick within p2 at slow_cold
xpre_p     pre_out   pre_in    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.6   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ trip near mid-supply
* The auto-zero switch is a lone pfet whose gate is pumped to 1.7 vdd outside
* p1e, so it is off by more than 0.5 V whichever way pre_out swings. An lvt
* pfet at vdd leaks 40 nA/um at fs 70 C, and a leaking switch re-zeroes pre_in
* within a 25 us phase. An nfet at vss would leak 40 pA/um at ff and sf 70 C.
* The half-size dummy, shorted on pre_in, is pumped the other way and takes
* back the channel charge and gate feedthrough of the switch.
xzero_on   p1eb      p1e       zero_gate vdd       vss       comparator_booster
xzero_off  p1e       p1eb      dummy_gate vdd      vss       comparator_booster
xzero_p    pre_in    zero_gate pre_out   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ settles pre_in in p1 at slow_cold
xzero_dp   pre_in    dummy_gate pre_in   vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=0.35  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ half of zero_p
* Estimated wire load until the block is drawn
cwire_pre_out   pre_out   vss   1f

* ---- Gain ----
* While p2e is high a clocked copy of the preamplifier drives tracked, and an
* inverter follows it, so tracked_b swings rail to rail for a millivolt at in.
* Nothing here regenerates (design notes 12.5). The copy's enables sit next to
* tracked, so the auto-zero swing of pre_out reaches only its inner nodes, and
* tracked is held at vss through p1 so that no inverter idles at mid-supply.
xgain_n    gain_n    pre_out   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.6   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ copy of pre_n
xgain_ne   tracked   p2e       gain_n    vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ wide, keeps the trip of the copy
xgain_pe   tracked   p2eb      gain_p    vdd       sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ wide, L 0.5 against leakage in p1
xgain_p    gain_p    pre_out   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.6   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ copy of pre_p
xreset     tracked   p1        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, p1 only
xfwd_n     tracked_b tracked   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 limits crowbar while tracked tracks
xfwd_p     tracked_b tracked   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ trip near mid-supply
* Estimated wire load until the block is drawn
cwire_tracked   tracked   vss   1f
cwire_tracked_b tracked_b vss   1f

* ---- Take ----
* The decision is taken as charge on taken as p2 ends. The inner switch is a
* standard-threshold nfet whose pumped gate falls with p2eb, a stage before p2e
* stops the copy, so from then on the decision lies in no loop. The keeper
* holds take_mid at the level of taken, so the open switch carries no leakage.
* An lvt pair here leaked enough at fast_hot to close a latch with the keeper
* (design notes 12.6).
xtake_on   p2e       p2eb      take_gate vdd       vss       comparator_booster
xhbuf_n    hold_in   tracked_b vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeps the switch charge off tracked_b
xhbuf_p    hold_in   tracked_b vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.5   ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as hbuf_n, L 0.5 against leakage
xtouter_n  take_mid  p2e       hold_in   vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xtouter_p  take_mid  p2eb      hold_in   vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ L 0.5 against leakage at fast_hot
xtinner    taken     take_gate take_mid  vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, passes both rails pumped
xtake_c    taken     vss                           sky130_fd_pr__cap_mim_m3_1   w=2.25  l=2.25                                        $ 10 fF
xtbuf_n    taken_b   taken     vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the hold's 20 fF in p1
xtbuf_p    taken_b   taken     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.68  l=0.5   ad=0.487  as=0.487  pd=3.7   ps=3.7   $ as tbuf_n, L 0.5 against leakage
xtkeep_pa  tkeep_p   taken_b   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak, off while taking
xtkeep_pb  take_mid  p2e       tkeep_p   vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tkeep_pa
xtkeep_nb  take_mid  p2eb      tkeep_n   vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tkeep_pa
xtkeep_na  tkeep_n   taken_b   vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ as tkeep_pa
* Estimated wire load until the block is drawn
cwire_hold_in   hold_in   vss   1f
cwire_take_mid  take_mid  vss   1f
cwire_taken     taken     vss   1f
cwire_taken_b   taken_b   vss   1f

* ---- Hold ----
* p1 passes taken onto held, which drives the bit, so the bit changes only
* while the DAC is off the integrator. Outside p1 the keeper drives mid to the
* level of held, so the open switch between them carries no leakage. The hold
* switch is a standard-threshold nfet with its gate pumped in p1, for the same
* reason as the take switch.
xhold_on   p1        p1b       hold_gate vdd       vss       comparator_booster
xpass_n    mid       p1        taken_b   vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xpass_p    mid       p1b       taken_b   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ p1 only
xhold      held      hold_gate mid       vss       sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ passes both rails pumped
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
cwire_bit       bit       vss   2f
cwire_bitb      bitb      vss   2f

.ends comparator
