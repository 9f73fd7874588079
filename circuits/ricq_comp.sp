* ==============================================================================
* ricq_comp.sp    comparator with matched swap, preamplifier and held output
* ==============================================================================

.subckt ricq_comp vdd vss en vbn_cml clk swap in_p in_n dec

* Swap and clock levels
xswn_b   swap_b  swap    vss    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ logic input, minimum
xswp_b   swap_b  swap    vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ logic input, minimum
xswn_d   swap_d  swap_b  vss    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ same delay as swap_b
xswp_d   swap_d  swap_b  vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ same delay as swap_b
xckn_b   clk_b   clk     vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ drives the latch tail and reset
xckp_b   clk_b   clk     vdd    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1   $ drives the latch tail and reset

* Input swap
* Four identical gates carry no DC current, so their mismatch adds no offset
* and either state puts the same devices between the inputs and the followers.
xtg1_n   gate_a  swap_b  in_p   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ straight, small because it loads the detector
xtg1_p   gate_a  swap_d  in_p   in_p  sg13_lv_pmos w=1u    l=0.13u ng=1   $ straight, well on the input, no body effect at 0.6 V
xtg2_n   gate_b  swap_b  in_n   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ copy of xtg1_n
xtg2_p   gate_b  swap_d  in_n   in_n  sg13_lv_pmos w=1u    l=0.13u ng=1   $ copy of xtg1_p
xtg3_n   gate_b  swap_d  in_p   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ crossed copy of xtg1_n
xtg3_p   gate_b  swap_b  in_p   in_p  sg13_lv_pmos w=1u    l=0.13u ng=1   $ crossed copy of xtg1_p
xtg4_n   gate_a  swap_d  in_n   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ crossed copy of xtg1_n
xtg4_p   gate_a  swap_b  in_n   in_n  sg13_lv_pmos w=1u    l=0.13u ng=1   $ crossed copy of xtg1_p

* Input followers
* A follower's gate-source capacitance is bootstrapped, so for the same area
* and offset the input sees half the capacitance of a pair. They also move
* the 0.6 V input down to where a PMOS pair has headroom.
xfol_a   vdd     gate_a  lvl_a  vss   sg13_lv_nmos w=10u   l=1u    ng=5   $ 10 um2 sets the offset, 17 fF at the gate
xfol_b   vdd     gate_b  lvl_b  vss   sg13_lv_nmos w=10u   l=1u    ng=5   $ 10 um2 sets the offset, 17 fF at the gate
xrfol_a  lvl_a   fen_a   vss    rppd  w=0.5u  l=58u   b=0                 $ 30 k, 9 uA at 0.28 V, long for matching
xrfol_b  lvl_b   fen_b   vss    rppd  w=0.5u  l=58u   b=0                 $ 30 k, 9 uA at 0.28 V, long for matching
xfen_a   fen_a   en      vss    vss   sg13_lv_nmos w=2u    l=0.13u ng=1   $ switch, 2 % of xrfol_a
xfen_b   fen_b   en      vss    vss   sg13_lv_nmos w=2u    l=0.13u ng=1   $ switch, 2 % of xrfol_b

* Preamplifier, first stage
* The cascodes' gates sit at vss, which leaves their sources one threshold up
* and keeps the pair's drains still, so the pair's gate sees no Miller gain.
xpre_a   cas_a   lvl_a   psrc   psrc  sg13_lv_pmos w=24u   l=0.5u  ng=12  $ 12 um2, 0.9 mV offset, own well for headroom
xpre_b   cas_b   lvl_b   psrc   psrc  sg13_lv_pmos w=24u   l=0.5u  ng=12  $ 12 um2, 0.9 mV offset, own well for headroom
xcas_a   pre_n   vss     cas_a  psrc  sg13_lv_pmos w=16u   l=0.13u ng=8   $ in the pair's well, source near 0.45 V
xcas_b   pre_p   vss     cas_b  psrc  sg13_lv_pmos w=16u   l=0.13u ng=8   $ in the pair's well, source near 0.45 V
xrl_a    pre_n   vss     vss    rppd  w=0.5u  l=30.8u b=0                 $ 16 k, 0.29 V at 18 uA
xrl_b    pre_p   vss     vss    rppd  w=0.5u  l=30.8u b=0                 $ 16 k, 0.29 V at 18 uA
xptail   psrc    pbias   vdd    vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4   $ 40 uA, four times xpbias

* Preamplifier, second stage
xamp_a   amp_p   pre_n   asrc   asrc  sg13_lv_pmos w=8u    l=0.5u  ng=4   $ 1.6 mV offset, under the first stage's gain of 2.4 to 4
xamp_b   amp_n   pre_p   asrc   asrc  sg13_lv_pmos w=8u    l=0.5u  ng=4   $ 1.6 mV offset, under the first stage's gain of 2.4 to 4
xra_a    amp_p   vss     vss    rppd  w=0.5u  l=38.5u b=0                 $ 20 k, 0.35 V at 17 uA
xra_b    amp_n   vss     vss    rppd  w=0.5u  l=38.5u b=0                 $ 20 k, 0.35 V at 17 uA
xatail   asrc    pbias   vdd    vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4   $ 40 uA, four times xpbias

* Tail bias
xnbias   pbias   vbn_cml nen    vss   sg13_lv_nmos w=0.4u  l=0.5u  ng=1   $ 10 uA from the CML reference
xnen     nen     en      vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ switch
xpbias   pbias   pbias   vdd    vdd   sg13_lv_pmos w=2u    l=0.5u  ng=1   $ diode for xptail
xpoff    pbias   en      vdd    vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ holds the tail off with en low

* StrongARM latch, PMOS input
xmtail   tail    clk_b   vdd    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1   $ slow, so the pair's difference outgrows the cross pairs' mismatch
xmin_a   mid_a   amp_n   tail   vdd   sg13_lv_pmos w=8u    l=0.26u ng=4   $ long against length mismatch
xmin_b   mid_b   amp_p   tail   vdd   sg13_lv_pmos w=8u    l=0.26u ng=4   $ long against length mismatch
xmp_a    out_a   out_b   mid_a  vdd   sg13_lv_pmos w=4u    l=0.26u ng=2   $ half the pair
xmp_b    out_b   out_a   mid_b  vdd   sg13_lv_pmos w=4u    l=0.26u ng=2   $ half the pair
xmn_a    out_a   out_b   vss    vss   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ its threshold mismatch weighs most in the latch
xmn_b    out_b   out_a   vss    vss   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ its threshold mismatch weighs most in the latch
xmrst_a  out_a   clk_b   vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ resets in 0.2 ns
xmrst_b  out_b   clk_b   vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1   $ resets in 0.2 ns

* Output latch
* Set and reset are small, because their gate charge depends on the held
* state and a larger device makes the next decision favour a change. Behind
* a preamplifier gain of 7 to 16 that effect is small at the input.
* Once the clock stops the latch holds nothing, and an operating point would
* leave it balanced and conducting, so en low clears it.
xmset    dec_b   out_a   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ overpowers xminv_p
xmreset  dec     out_b   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ overpowers xmhold_p
xmhold_n dec     dec_b   vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ drives the logic input low
xmhold_p dec     dec_b   vdd    vdd   sg13_lv_pmos w=0.3u  l=0.5u  ng=1   $ long, so that xmreset wins
xminv_n  dec_b   dec     vss    vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ mirrors xmhold_n
xminv_p  dec_b   dec     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.5u  ng=1   $ long, so that xmset wins
xmclr    dec_b   en      vdd    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1   $ overpowers xminv_n, so dec is low with en low

.ends ricq_comp
