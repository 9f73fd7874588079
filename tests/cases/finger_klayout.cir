* finger_check in the form the kit's KLayout LVS deck writes

.SUBCKT finger_check b g s d
M$1 s g d \$1 sg13_lv_nmos L=0.13u W=78u AS=15.27p AD=15.27p PS=91.18u
+ PD=91.18u rfmode=0
R$27 b \$1 ptap1 A=12.9168p P=34.68u
.ENDS finger_check
