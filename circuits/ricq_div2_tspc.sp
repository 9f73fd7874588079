* ==============================================================================
* ricq_div2_tspc.sp    true single-phase clock divide-by-two
* ==============================================================================

.subckt ricq_div2_tspc vdd vss en ck q

* q is dynamic. It floats while ck is low and is pushed up to 0.1 V past the
* rail when b is precharged.

* Enable
* With en low the clock rests low and xclr holds q at vss. Every node is then
* driven: a and b high, n3 low. With ck high instead, a would float.
xenn    en_b  en    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic input, minimum
xenp    en_b  en    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ logic input, minimum
xclr    q     en_b  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum, 0.3 fF on q while off

* Input stage, transparent while ck is low
xp1     n1    q     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ stacked pull-up, a rises in 20 ps
xp2     a     ck    n1    vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ as xp1
xn1     a     q     vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ a falls in 30 ps

* Precharged stage
xp3     b     ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ b rises in 30 ps
xn2     b     a     n2    vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ b falls in 30 ps
xn3     n2    ck    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ as xn2

* Output stage, driven while ck is high
xp4     q     b     vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   $ fb rises in under 60 ps into the PFD
xn4     q     ck    n3    vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ stacked pull-down, as xp4
xn5     n3    b     vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ as xn4

* Wire loads
cwq     q     vss 2f

.ends ricq_div2_tspc
