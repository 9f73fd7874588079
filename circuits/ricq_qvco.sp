* ==============================================================================
* ricq_qvco.sp    quadrature oscillator, cores with their coils
* ==============================================================================

.subckt ricq_qvco vdd vss vctrl vvar band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ip in qp qn
xcore vdd vss vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ ip in qp qn ricq_qvco_core
xcoila ip in ricq_coil
xcoilb qp qn ricq_coil
.ends ricq_qvco
