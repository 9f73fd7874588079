* ==============================================================================
* ricq_cp.sp    behavioural charge pump, testbench only
* ==============================================================================

.subckt ricq_cp vdd vss ibias up up_b dn dn_b preset vmid vctrl
rbias  vdd ibias 10k
bpump  vss vctrl i = 320u * (1 - (v(preset) > 0.6))
+ * (0.5 * tanh((v(up) - 0.6) * 40) - 0.5 * tanh((v(dn) - 0.6) * 40))
bpre   vctrl vmid i = (v(preset) > 0.6) * (v(vctrl) - v(vmid)) / 1k
.ends ricq_cp
