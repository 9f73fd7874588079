* ==============================================================================
* ricq_qvco_core.sp    behavioural quadrature oscillator, testbench only
* ==============================================================================
* Frequency is linear in vctrl and rises with the band code in geometric
* steps, near the tt band table of the transistor core. Phase is integrated in cycles on node phase.

.subckt ricq_qvco_core vdd vss vctrl vvar band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ip in qp qn
.param fband0 = 5.98e9 step = 0.0083 gain = 180e6
bcode  code  vss v = (v(band0) > 0.6) + 2 * (v(band1) > 0.6) + 4 * (v(band2) > 0.6)
+ + 8 * (v(band3) > 0.6)
bfreq  freq  vss v = fband0 * pow(1 + step, v(code)) + gain * (v(vctrl) - 0.6)
* The phase starts at zero: no current at the operating point.
bint   vss   phase i = (time > 0 ? v(freq) * 1e-9 : 0)
cint   phase vss 1e-9
rint   phase vss 1e12
bip    ip    vss v = 0.6 + 0.5 * cos(2 * pi * v(phase))
bin    in    vss v = 0.6 - 0.5 * cos(2 * pi * v(phase))
bqp    qp    vss v = 0.6 + 0.5 * sin(2 * pi * v(phase))
bqn    qn    vss v = 0.6 - 0.5 * sin(2 * pi * v(phase))
.ends ricq_qvco_core
