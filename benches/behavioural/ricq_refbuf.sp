* ==============================================================================
* ricq_refbuf.sp    behavioural reference buffer, testbench only
* ==============================================================================

.subckt ricq_refbuf vdd vss en ref_in ref
bout ref vss v = v(vdd) * (0.5 + 0.5 * tanh((v(ref_in) - 0.5 * v(vdd)) / 0.02))
.ends ricq_refbuf
