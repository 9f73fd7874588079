* ==============================================================================
* ricq_iqdet.sp    behavioural quadrature error detector, testbench only
* ==============================================================================

.subckt ricq_iqdet vdd vss en vbn_cml det_chop i_p i_n q_p q_n det_p det_n
bmix  mix vss v = (v(i_p) - v(i_n)) * (v(q_p) - v(q_n)) / 0.16
rf    mix  filt 10k
cf    filt vss 1p
bp    det_p vss v = 0.9 + 0.05 * v(filt)
bn    det_n vss v = 0.9 - 0.05 * v(filt)
.ends ricq_iqdet
