* ==============================================================================
* ricq_coil.sp    differential tank coil, pi model
* ==============================================================================
* The kit has no coil model, so the coil is a lumped pi of L, R and C. The
* series resistance sets the port Q to 10 at 6.4 GHz with the shunt
* capacitance in place. The shunt capacitors return to the substrate (node 0).

.subckt ricq_coil p n
l1    p  mid  0.770n   $ centres the wider bank on the window with the extracted core
r1    mid n   3.05     $ port Q of 10 at 6.4 GHz
cp    p  0    15f      $ winding to substrate
cn    n  0    15f      $ winding to substrate
.ends ricq_coil
