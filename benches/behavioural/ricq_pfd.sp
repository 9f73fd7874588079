* ==============================================================================
* ricq_pfd.sp    behavioural tri-state PFD, testbench only
* ==============================================================================

.subckt ricq_pfd vdd vss ref fb up up_b dn dn_b
aadc    [ref fb] [ref_d fb_d] pfd_adc
aone    one pfd_one
aup     one ref_d null reset up_d up_bd pfd_flop
adn     one fb_d  null reset dn_d dn_bd pfd_flop
areset  [up_d dn_d] reset pfd_and
adac    [up_d up_bd dn_d dn_bd] [up up_b dn dn_b] pfd_dac

.model pfd_adc  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfd_one  d_pullup
.model pfd_flop d_dff(clk_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and  d_and(rise_delay=150p fall_delay=1p)
.model pfd_dac  dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends ricq_pfd
