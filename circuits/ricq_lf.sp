* ==============================================================================
* ricq_lf.sp    second-order passive loop filter
* ==============================================================================
* The QVCO's control port hangs a further branch on vctrl: six 20 kOhm
* varactor feeds into their coupling capacitors, about 3.3 kOhm in series
* with 2.0 to 2.5 pF, which the oscillator follows. That branch does most of
* the ripple capacitor's work, so C2 is kept small and C1 large to hold the
* phase margin with it.

.subckt ricq_lf vctrl vss

* zero resistor, 9 kOhm
xr_zero  vctrl zero vss rppd w=1u l=34.8u b=0

* integrating capacitor, 84 pF in six plates of 14 pF
xc_int1  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int2  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int3  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int4  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int5  zero  vss  cap_cmim w=96.6u l=96.6u
xc_int6  zero  vss  cap_cmim w=96.6u l=96.6u

* ripple capacitor, 0.3 pF
xc_rip   vctrl vss  cap_cmim w=14.1u l=14.1u

.ends ricq_lf
