* ==============================================================================
* ricq_divider.sp    feedback divider by 32, CML and TSPC stages
* ==============================================================================

.subckt ricq_divider vdd vss en vbn_cml in_p in_n fb

* CML stages, 6.4 to 0.8 GHz
* The third stage runs at the second stage's current for a steeper converter
* input, with wider hold pairs to keep its gm R.
xdiv1   vdd vss en vbn_cml in_p in_n d1_p d1_n ricq_div2_cml
xdiv2   vdd vss en vbn_cml d1_p d1_n d2_p d2_n ricq_div2_cml ratio=2
xdiv3   vdd vss en vbn_cml d2_p d2_n d3_p d3_n ricq_div2_cml ratio=2 hold=2

* Conversion and TSPC stages, 800 to 200 MHz
xconv   vdd vss en vbn_cml d3_p d3_n ck800 ricq_cml2cmos
xdiv4   vdd vss en ck800 ck400 ricq_div2_tspc
xdiv5   vdd vss en ck400 fb ricq_div2_tspc

.ends ricq_divider
