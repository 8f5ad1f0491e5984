* ============================================================================
* coil.spice    Lumped model of the off-core coil L_int
* ============================================================================

* The kit has no inductor model. The series resistance gives Q = 10 at 5 GHz.
* 0.7 nH is set for the eye rather than the -3 dB corner. 1.1 nH adds about
* 0.5 GHz at the ss corners, but its sharper edge closes the eye to 34%.
* coil_scale stays 1 in the product. The coil-gain bench sets it near zero to
* short the whole coil together with the bond.
.param coil_scale = 1

.subckt coil a b
L1 a mid {0.7n*coil_scale}
R1 mid b {2.2*coil_scale + 1e-6}
.ends coil
