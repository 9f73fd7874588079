* ==============================================================================
* ricq_lf.sp    behavioural loop filter, testbench only
* ==============================================================================

.subckt ricq_lf vctrl vss
r1  vctrl n1   10k
c1  n1    vss  56p
c2  vctrl vss  1.1p
.ends ricq_lf
