* power_down: supply current of the whole top level with en low
* ==============================================================================
* benches/power_down.sp    disabled current at the operating point
* ==============================================================================
* signoff supplies the leaf cells, the models and the corner.

.include ../circuits/ricq_top.sp

* Supply and logic inputs at their rails
vsup      vdd       0 {vdd}
ven       en        0 0
vpreset   preset    0 0
vcompclk  comp_clk  0 0
vcompswap comp_swap 0 0
vdetchop  det_chop  0 0
vband0    band0     0 0
vband1    band1     0 0
vband2    band2     0 0
vband3    band3     0 {vdd}
vtrim0    trim0     0 0
vtrim1    trim1     0 0
vtrim2    trim2     0 0
vtrim3    trim3     0 0
vtrim4    trim4     0 {vdd}

* Reference held low through its 50 Ohm source
vref      ref_src   0 0
rref      ref_src   ref_in 50

* Top level with the serializer inputs on the clock outputs
xtop vdd 0 en ref_in preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ comp_clk comp_swap det_chop comp_dec fb vctrl clk_ip clk_in clk_qp clk_qn ricq_top
xserip    clk_ip    0 cap_cmim w=6.3u l=6.3u
xserin    clk_in    0 cap_cmim w=6.3u l=6.3u
xserqp    clk_qp    0 cap_cmim w=6.3u l=6.3u
xserqn    clk_qn    0 cap_cmim w=6.3u l=6.3u

.control
set num_threads=1
op
let disabled_ua = -1e6 * i(vsup)
print disabled_ua
.endc

.end
