* ==============================================================================
* ricq_div2_tspc.sp    behavioural divide-by-two, CMOS levels, testbench only
* ==============================================================================

.subckt ricq_div2_tspc vdd vss en ck q
aadc   [ck] [ck_d] tspc_adc
aflop  q_bd ck_d null null q_d q_bd tspc_flop
adac   [q_d] [q] tspc_dac
.model tspc_adc  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tspc_flop d_dff(clk_delay=20p rise_delay=1p fall_delay=1p)
.model tspc_dac  dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends ricq_div2_tspc
