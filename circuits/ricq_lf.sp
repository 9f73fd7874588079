* ==============================================================================
* ricq_lf.sp    second-order passive loop filter
* ==============================================================================

.subckt ricq_lf vctrl vss

* zero resistor, 10 kOhm
xr_zero  vctrl zero vss rppd w=1u l=38.65u b=0

* integrating capacitor, 56 pF in four plates of 14 pF
xc_int1  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int2  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int3  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int4  zero  vss  cap_cmim w=96.6u l=96.6u

* ripple capacitor, 1.1 pF
xc_rip   vctrl vss  cap_cmim w=27.03u l=27.03u

.ends ricq_lf
