* ==============================================================================
* ricq_comp.sp    behavioural comparator, testbench only
* ==============================================================================

.subckt ricq_comp vdd vss en vbn_cml clk swap in_p in_n dec
bdec dec vss v = v(vdd) * (0.5 + 0.5 * tanh(1e3 * (v(in_p) - v(in_n))
+ * (1 - 2 * (v(swap) > 0.6))))
.ends ricq_comp
