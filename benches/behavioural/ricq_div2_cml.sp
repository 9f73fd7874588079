* ==============================================================================
* ricq_div2_cml.sp    behavioural divide-by-two, CML levels, testbench only
* ==============================================================================

.subckt ricq_div2_cml vdd vss en vbn_cml ck_p ck_n q_p q_n ratio=1
bdiff  ck  vss v = v(ck_p) - v(ck_n)
aadc   [ck] [ck_d] div_adc
aflop  q_bd ck_d null null q_d q_bd div_flop
adac   [q_d q_bd] [q_p q_n] div_dac
.model div_adc  adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div_flop d_dff(clk_delay=5p rise_delay=1p fall_delay=1p)
.model div_dac  dac_bridge(out_low=0.8 out_high=1.2 t_rise=25p t_fall=25p)
.ends ricq_div2_cml
