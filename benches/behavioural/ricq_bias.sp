* ==============================================================================
* ricq_bias.sp    behavioural bias generator, testbench only
* ==============================================================================

.subckt ricq_bias vdd vss en ibias_cp vbn_cml vvar vmid
bvbn   vbn_src  vss v = 0.55 * (v(en) > 0.6)
rvbn   vbn_src  vbn_cml 1k
bvar   vvar_src vss v = 1.10 * (v(en) > 0.6)
rvar   vvar_src vvar 1k
bmid   mid_src  vss v = 0.5 * v(vdd) * (v(en) > 0.6)
rmid   mid_src  vmid 5k
bicp   ibias_cp vss i = 40u * (v(en) > 0.6)
.ends ricq_bias
