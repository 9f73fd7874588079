* two-core fragment in Magic's form, written for the extraction tests
.subckt cell vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=0.6p pd=3.4u as=1.0p ps=6.0u w=3u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=1.0p pd=6.0u as=0.6p ps=3.4u w=3u l=0.13u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.6p pd=3.4u as=1.0p ps=6.0u w=2u l=0.13u pre_layout=0
X3 a b a vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=2.5u l=0.5u pre_layout=0
X4 a b a vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=2.5u l=0.5u pre_layout=0
X5 a vss cap_cmim l=1.5u w=1.5u
C0 a b 2e-15
C1 a g 4e-16
C2 a vss 3e-15
C3 a f 5e-16
C4 f vss 2e-15
Rfloat0 f 0 1e15
.ends cell
