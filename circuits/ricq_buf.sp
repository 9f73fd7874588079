* ==============================================================================
* ricq_buf.sp    CML buffer from a quadrature tank to its loads
* ==============================================================================

.subckt ricq_buf vdd vss en vbn_cml in_p in_n out_p out_n

* Input coupling and gate bias
* The tank sits at 0.6 V, too low for a pair over a tail, so the input is
* AC-coupled and the gates are biased at 1.0 V from vdd. With en low the
* divider's foot opens and both gates rise to vdd together.
xcin_p   in_p    gate_p   cap_cmim w=10u  l=10u                   $ 150 fF, 0.89 of the tank swing reaches the gate
xcin_n   in_n    gate_n   cap_cmim w=10u  l=10u                   $ 150 fF, 0.89 of the tank swing reaches the gate
xrtop    vdd     bias     vss rppd w=0.5u l=30.8u b=0             $ 16 k, with xrbot sets 1.0 V
xrbot    bias    foot     vss rppd w=0.5u l=154u  b=0             $ 80 k, 12.5 uA in the divider
xfoot    foot    en       vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ off with en low, 9 mV at 12.5 uA moves the gates 1.5 mV
xcbias   bias    vss      cap_cmim w=10u  l=10u                   $ 150 fF returns the gate resistors to ground at 6.4 GHz
xrg_p    bias    gate_p   vss rppd w=0.5u l=38u   b=0             $ 20 k, corner at 47 MHz, 12 k seen by the tank
xrg_n    bias    gate_n   vss rppd w=0.5u l=38u   b=0             $ 20 k, corner at 47 MHz, 12 k seen by the tank

* Pair and tail
xm_p     out_n   gate_p   tail vss sg13_lv_nmos w=12u l=0.13u ng=6    $ steers the full tail on 0.9 V differential, 17 fF at the input
xm_n     out_p   gate_n   tail vss sg13_lv_nmos w=12u l=0.13u ng=6    $ steers the full tail on 0.9 V differential, 17 fF at the input
xmtail   tail    vbn_cml  vss  vss sg13_lv_nmos w=96u l=0.5u  ng=24   $ 2.4 mA, two buffers within 5.0 mA

* Loads
xrl_p    vdd     out_p    vss rppd w=6u   l=3.6u  b=0             $ 167 ohm, 0.4 V swing at 2.4 mA
xrl_n    vdd     out_n    vss rppd w=6u   l=3.6u  b=0             $ 167 ohm, 0.4 V swing at 2.4 mA

.ends ricq_buf
