* finger_check, extracted by Magic
.subckt finger_check d g s b
X0 s g d b sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 d g s b sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 s g d b sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
Cw0 b d 1.25e-15
Cw1 b g 3.85e-15
Cw2 d g 1.45e-15
Cw3 d s 1.1e-14
Cw4 g s 1.2e-15
.ends finger_check
