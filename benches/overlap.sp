Gate-drain capacitance of a first-pair device with and without pre_layout
* ============================================================================
* overlap.sp    Gate overlap that the kit's pre_layout switch removes
* ============================================================================
* One first-pair device (90 um in 18 fingers) at its operating point: gate
* at the common-gate output, drain one load drop below VDD, 2.75 mA pulled
* from the source, which a large capacitor grounds at 1 GHz. The device is
* simulated once with the kit's gate-overlap estimate (pre_layout = 1) and
* once without it (0), as signoff's extraction writes it. The gate-drain
* capacitance is read from the drain current's imaginary part at 1 GHz.
.param vgate = {vdd - 0.27}
.param vdrain = {vdd - 0.28}
.param idrain = 2.75m

vg        g     0   dc {vgate} ac 1
vd1       d1    0   dc {vdrain}
vd0       d0    0   dc {vdrain}
xm1       d1    g   s1  0  sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u pre_layout=1
xm0       d0    g   s0  0  sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u pre_layout=0
is1       s1    0   dc {idrain}
is0       s0    0   dc {idrain}
cs1       s1    0   1
cs0       s0    0   1

.control
op
let vs_v = v(s1)
echo "source_v = $&vs_v"
ac lin 1 1e9 1e9
let with = imag(i(vd1)) / (2 * pi * 1e9) * 1e15
let without = imag(i(vd0)) / (2 * pi * 1e9) * 1e15
echo "cgd_pre_layout_ff = $&with"
echo "cgd_extracted_ff = $&without"
.endc
.end
