* ==============================================================================
* ricq_top.sp    ricq quadrature clock PLL, analog top level
* ==============================================================================

.subckt ricq_top vdd vss en ref_in preset band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 comp_clk comp_swap det_chop comp_dec fb vctrl
+ clk_ip clk_in clk_qp clk_qn

* Reference path and loop
xrefbuf vdd vss en ref_in ref ricq_refbuf
xpfd    vdd vss ref fb up up_b dn dn_b ricq_pfd
xcp     vdd vss ibias_cp up up_b dn dn_b preset vmid vctrl ricq_cp
xlf     vctrl vss ricq_lf
xbias   vdd vss en ibias_cp vbn_cml vvar vmid ricq_bias

* Oscillator
xcore   vqvco vss vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ ip in qp qn ricq_qvco_core
xcoila  ip in ricq_coil
xcoilb  qp qn ricq_coil

* Core supply switch
* The cores have no tail source, so en stops them by opening their supply. The
* header is a switch in deep triode, never a current source. The I and Q
* cores' 12.8 GHz supply currents cancel, which leaves a ripple at 25.6 GHz.
xhead   vqvco en_b vdd vdd sg13_lv_pmos w=2400u l=0.13u ng=240  $ 0.85 Ohm, 7 mV drop at the 8.4 mA of tt
xenp    en_b en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4         $ as xenn, turn-off speed is not critical
xenn    en_b en vss vss sg13_lv_nmos w=8u l=0.13u ng=4         $ vqvco at 90 % 0.7 ns after en at tt
xdecap  vqvco vss cap_cmim w=52u l=52u                         $ 4 pF, ripple 7.0 mV p-p against 8.6 without

* Quadrature buffers
xbufi   vdd vss en vbn_cml ip in clk_ip clk_in ricq_buf
xbufq   vdd vss en vbn_cml qp qn clk_qp clk_qn ricq_buf

* Feedback divider by 32
xdiv1   vdd vss en vbn_cml clk_ip clk_in d1_p d1_n ricq_div2_cml
xdiv2   vdd vss en vbn_cml d1_p d1_n d2_p d2_n ricq_div2_cml ratio=2
xdiv3   vdd vss en vbn_cml d2_p d2_n d3_p d3_n ricq_div2_cml ratio=2 hold=2
xconv   vdd vss en vbn_cml d3_p d3_n ck800 ricq_cml2cmos
xdiv4   vdd vss en ck800 ck400 ricq_div2_tspc
xdiv5   vdd vss en ck400 fb ricq_div2_tspc

* The Q buffer drives an unloaded copy of the first divider stage, so that
* both buffers carry the same load and delay.
xdummy  vdd vss en vbn_cml clk_qp clk_qn dummy_p dummy_n ricq_div2_cml

* Quadrature error detector
xiqdet  vdd vss en vbn_cml det_chop clk_ip clk_in clk_qp clk_qn det_p det_n ricq_iqdet
xcomp   vdd vss en vbn_cml comp_clk comp_swap det_p det_n comp_dec ricq_comp

.ends ricq_top
