* ==============================================================================
* ricq_cml2cmos.sp    behavioural CML to CMOS converter, testbench only
* ==============================================================================

.subckt ricq_cml2cmos vdd vss en vbn_cml in_p in_n out
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh((v(in_p) - v(in_n)) / 0.02))
.ends ricq_cml2cmos
