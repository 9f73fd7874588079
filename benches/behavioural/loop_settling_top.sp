* ==============================================================================
* loop_settling_top.sp    loop with behavioural QVCO and prescaler, testbench only
* ==============================================================================

.subckt loop_settling_top vdd vss en ref_in preset band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 comp_clk comp_swap det_chop comp_dec fb vctrl
+ clk_ip clk_in clk_qp clk_qn

* Reference path and loop on transistors
xrefbuf vdd vss en ref_in ref ricq_refbuf
xpfd    vdd vss ref fb up up_b dn dn_b ricq_pfd
xcp     vdd vss ibias_cp up up_b dn dn_b preset vmid vctrl ricq_cp
xlf     vctrl vss ricq_lf
xbias   vdd vss en ibias_cp vbn_cml vvar vmid ricq_bias

* Oscillator and first four divider stages
xvco    vdd vss vctrl ck400 loop_vco

* Last divider stage on transistors
xdiv5   vdd vss en ck400 fb ricq_div2_tspc

* Bias loads of the top level: both varactor ladders and the CML tails
xlad1   vvar 0 0 rppd w=0.5u l=272u b=0
xlad2   vvar 0 0 rppd w=0.5u l=272u b=0
xtails  vdd vbn_cml vss vss sg13_lv_nmos w=160u l=0.5u ng=20

* Outputs that this stand-in does not drive
rclkip  clk_ip   vss 1k
rclkin  clk_in   vss 1k
rclkqp  clk_qp   vss 1k
rclkqn  clk_qn   vss 1k
rdec    comp_dec vss 1k

.ends loop_settling_top
