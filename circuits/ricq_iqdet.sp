* ==============================================================================
* ricq_iqdet.sp    quadrature error detector, swapped XOR pair and filter
* ==============================================================================

* det_p - det_n is zero with Q exactly 90 deg behind I and positive when Q
* lags by more.

.subckt ricq_iqdet vdd vss vbn_cml i_p i_n q_p q_n det_p det_n

* Lower pair coupling and bias
xci_p    i_p     low_i_p  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xci_n    i_n     low_i_n  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xcq_p    q_p     low_q_p  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xcq_n    q_n     low_q_n  cap_cmim w=8u    l=8u                   $ 96 fF, 0.87 of the swing reaches the gate
xrtop    vdd     low_bias vss rppd w=0.5u  l=25.6u b=0            $ 13 k, with xrbot sets 0.8 V
xrbot    low_bias vss     vss rppd w=0.5u  l=51.3u b=0            $ 27 k, 30 uA in the divider
xcbias   low_bias vss     cap_cmim w=10u   l=10u                  $ 150 fF holds the bias against coupled ripple
xrb_i_p  low_bias low_i_p vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_i_n  low_bias low_i_n vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_q_p  low_bias low_q_p vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz
xrb_q_n  low_bias low_q_n vss rppd w=0.5u  l=38u   b=0            $ 20 k, corner at 75 MHz

* XOR with I on the quad
xtail_a  src_a   vbn_cml  vss     vss sg13_lv_nmos w=10u l=0.5u  ng=2   $ 250 uA
xlow_a1  quad_a1 low_q_p  src_a   vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.36 V swing
xlow_a2  quad_a2 low_q_n  src_a   vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.36 V swing
xquad_a1 sum_p   i_p      quad_a1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a2 sum_n   i_n      quad_a1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a3 sum_n   i_p      quad_a2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_a4 sum_p   i_n      quad_a2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V

* XOR with Q on the quad
xtail_b  src_b   vbn_cml  vss     vss sg13_lv_nmos w=10u l=0.5u  ng=2   $ 250 uA
xlow_b1  quad_b1 low_i_p  src_b   vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.36 V swing
xlow_b2  quad_b2 low_i_n  src_b   vss sg13_lv_nmos w=8u  l=0.13u ng=4   $ switches fully on the coupled 0.36 V swing
xquad_b1 sum_p   q_p      quad_b1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b2 sum_n   q_n      quad_b1 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b3 sum_n   q_p      quad_b2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V
xquad_b4 sum_p   q_n      quad_b2 vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ small gate on the buffer, source near 0.47 V

* Shared loads
xrl_p    vdd     sum_p    vss rppd w=2u    l=12.3u b=0            $ 1.6 k, 0.4 V drop at the mean 250 uA
xrl_n    vdd     sum_n    vss rppd w=2u    l=12.3u b=0            $ 1.6 k, 0.4 V drop at the mean 250 uA
xcsum    sum_p   sum_n    cap_cmim w=14.1u l=14.1u                $ 0.3 pF holds the 12.8 GHz ripple near 20 mV

* Filter and level shift to 0.6 V
xrs_p    sum_p   det_p    vss rppd w=0.5u  l=19.2u b=0            $ 10 k, 7.5 k source with xrg_p
xrs_n    sum_n   det_n    vss rppd w=0.5u  l=19.2u b=0            $ 10 k, 7.5 k source with xrg_n
xrg_p    det_p   vss      vss rppd w=0.5u  l=57.7u b=0            $ 30 k, 0.75 of the sum node
xrg_n    det_n   vss      vss rppd w=0.5u  l=57.7u b=0            $ 30 k, 0.75 of the sum node
xcdet    det_p   det_n    cap_cmim w=12.9u l=12.9u                $ 0.25 pF, 3.8 ns with the 7.5 k source

.ends ricq_iqdet
