* ==============================================================================
* ricq_buf.sp    behavioural CML buffer, testbench only
* ==============================================================================

.subckt ricq_buf vdd vss en vbn_cml in_p in_n out_p out_n
bp  src_p vss v = v(vdd) - 0.2 + 0.2 * tanh((v(in_p) - v(in_n)) / 0.15)
bn  src_n vss v = v(vdd) - 0.2 - 0.2 * tanh((v(in_p) - v(in_n)) / 0.15)
rp  src_p out_p 150
rn  src_n out_n 150
.ends ricq_buf
