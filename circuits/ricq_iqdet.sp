* ==============================================================================
* ricq_iqdet.sp    quadrature error detector, swapped XOR pair and filter
* ==============================================================================

* det_p - det_n is zero with Q exactly 90 deg behind I and positive when Q
* lags by more, with det_chop at either level. det_chop inverts the lower
* pairs' inputs and the output together, so the offset of the quad devices,
* loads and filter changes sign with it while the signal does not.

.subckt ricq_iqdet vdd vss en vbn_cml det_chop i_p i_n q_p q_n det_p det_n

* Lower pair coupling and bias
xci_p    i_p     low_i_p  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xci_n    i_n     low_i_n  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xcq_p    q_p     low_q_p  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xcq_n    q_n     low_q_n  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xrtop    vdd     low_bias vss rppd w=0.5u  l=25.6u b=0            $ 13 k, with xrbot sets 0.8 V
xrbot    low_bias foot_b  vss rppd w=0.5u  l=51.3u b=0            $ 27 k, 30 uA in the divider
xfoot_b  foot_b  en       vss     vss sg13_lv_nmos w=2u l=0.13u      $ off with en low, 10 mV at 30 uA moves the bias 3 mV
xcbias   low_bias vss     cap_cmim w=10u   l=10u                  $ 150 fF holds the bias against coupled ripple
xrb_i_p  low_bias low_i_p vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_i_n  low_bias low_i_n vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_q_p  low_bias low_q_p vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_q_n  low_bias low_q_n vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz

* Chop level
xchn_b   chop_b  det_chop vss     vss sg13_lv_nmos w=0.5u l=0.13u      $ logic input, minimum
xchp_b   chop_b  det_chop vdd     vdd sg13_lv_pmos w=1u   l=0.13u      $ logic input, minimum
xchn     chop    chop_b   vss     vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum
xchp     chop    chop_b   vdd     vdd sg13_lv_pmos w=1u   l=0.13u      $ minimum

* XOR with I on the quad
* Two lower pairs share the tail, the second with its drains crossed, and
* det_chop selects one. Lower pair mismatch only moves the duty cycle that
* the quad sees, which leaves the output at quadrature unchanged.
xtail_a  src_a   vbn_cml  vss     vss sg13_lv_nmos w=10u l=0.5u  ng=2   $ 250 uA
xsel_a0  src_a0  chop_b   src_a   vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 80 Ohm, 20 mV of headroom
xsel_a1  src_a1  chop     src_a   vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 80 Ohm, 20 mV of headroom
xlow_a1  quad_a1 low_q_p  src_a0  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.33 V swing
xlow_a2  quad_a2 low_q_n  src_a0  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.33 V swing
xlow_a3  quad_a2 low_q_p  src_a1  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ crossed copy of xlow_a1
xlow_a4  quad_a1 low_q_n  src_a1  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ crossed copy of xlow_a2
xquad_a1 sum_p   i_p      quad_a1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a2 sum_n   i_n      quad_a1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a3 sum_n   i_p      quad_a2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a4 sum_p   i_n      quad_a2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V

* XOR with Q on the quad
xtail_b  src_b   vbn_cml  vss     vss sg13_lv_nmos w=10u l=0.5u  ng=2   $ 250 uA
xsel_b0  src_b0  chop_b   src_b   vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 80 Ohm, 20 mV of headroom
xsel_b1  src_b1  chop     src_b   vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 80 Ohm, 20 mV of headroom
xlow_b1  quad_b1 low_i_p  src_b0  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.33 V swing
xlow_b2  quad_b2 low_i_n  src_b0  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.33 V swing
xlow_b3  quad_b2 low_i_p  src_b1  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ crossed copy of xlow_b1
xlow_b4  quad_b1 low_i_n  src_b1  vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ crossed copy of xlow_b2
xquad_b1 sum_p   q_p      quad_b1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b2 sum_n   q_n      quad_b1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b3 sum_n   q_p      quad_b2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b4 sum_p   q_n      quad_b2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V

* Shared loads
xrl_p    vdd     sum_p    vss rppd w=2u    l=12.3u b=0            $ 1.6 k, 0.4 V drop at the mean 250 uA
xrl_n    vdd     sum_n    vss rppd w=2u    l=12.3u b=0            $ 1.6 k, 0.4 V drop at the mean 250 uA
xcsum    sum_p   sum_n    cap_cmim w=10.4u l=10.4u                $ 162 fF, first pole at 0.5 ns

* Filter and level shift to 0.6 V
* The sums rise to vdd once the tails are off, so the dividers to vss are
* opened with en low as well. One foot serves both sides, which keeps the
* switch's drop and mismatch common to det_p and det_n.
xrs_p    sum_p   mid_p    vss rppd w=0.5u  l=19.2u b=0            $ 10 k, 7.5 k source with xrg_p
xrs_n    sum_n   mid_n    vss rppd w=0.5u  l=19.2u b=0            $ 10 k, 7.5 k source with xrg_n
xrg_p    mid_p   foot_f   vss rppd w=0.5u  l=57.7u b=0            $ 30 k, 0.75 of the sum node
xrg_n    mid_n   foot_f   vss rppd w=0.5u  l=57.7u b=0            $ 30 k, 0.75 of the sum node
xfoot_f  foot_f  en       vss     vss sg13_lv_nmos w=4u l=0.13u      $ off with en low, 6.5 mV at 40 uA moves both outputs 1.6 mV

* Output inversion
* The gates sit between the divider and the filter capacitor, so they carry
* no DC current and their mismatch adds no offset.
xout_n1  mid_p   chop_b   det_p   vss sg13_lv_nmos w=2u   l=0.13u      $ 1 k with xout_p1 at 0.6 V, small against 7.5 k
xout_p1  mid_p   chop     det_p   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ 1 k with xout_n1 at 0.6 V, small against 7.5 k
xout_n2  mid_n   chop_b   det_n   vss sg13_lv_nmos w=2u   l=0.13u      $ copy of xout_n1
xout_p2  mid_n   chop     det_n   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ copy of xout_p1
xout_n3  mid_p   chop     det_n   vss sg13_lv_nmos w=2u   l=0.13u      $ crossed copy of xout_n1
xout_p3  mid_p   chop_b   det_n   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ crossed copy of xout_p1
xout_n4  mid_n   chop     det_p   vss sg13_lv_nmos w=2u   l=0.13u      $ crossed copy of xout_n1
xout_p4  mid_n   chop_b   det_p   vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ crossed copy of xout_p1
xcdet    det_p   det_n    cap_cmim w=4.8u  l=4.8u                 $ 35 fF, second pole near 0.7 ns with the comparator's gates

* Wire estimates
cwsum_p  sum_p   vss      6f     $ both quads to the load
cwsum_n  sum_n   vss      6f
cwdet_p  det_p   vss      4f     $ filter to comparator
cwdet_n  det_n   vss      4f
cwchop   chop    vss      3f     $ select and output gates
cwchop_b chop_b  vss      3f

.ends ricq_iqdet
