* ==============================================================================
* ricq_coil.sp    behavioural coil stand-in, testbench only
* ==============================================================================

.subckt ricq_coil p n
rleak p n 1meg
.ends ricq_coil
