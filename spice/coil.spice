* ============================================================================
* coil.spice    Lumped model of the off-core coil L_int
* ============================================================================

* The kit has no inductor model. The series resistance gives Q = 10 at 5 GHz.
* 0.65 nH is set for the eye at ss_cold rather than the -3 dB corner. With
* the faster gain pairs 0.7 nH gave 1.6 points less there and 0.6 nH
* 0.2 points less, and a larger coil's sharper edge closes the eye.
* coil_scale stays 1 in the product. The coil-gain bench sets it near zero to
* short the whole coil together with the bond.
.param coil_scale = 1

.subckt coil a b
L1 a mid {0.65n*coil_scale}
R1 mid b {2.04*coil_scale + 1e-6}
.ends coil
