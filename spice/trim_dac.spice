* ============================================================================
* trim_dac.spice    Six-bit current DAC into the sensing nodes
* ============================================================================
.subckt trim_dac sena senb d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vbn vss

* ----------------------------------------------------------------------------
* Binary current units
* ----------------------------------------------------------------------------
* Unit finger 0.3u x 5u on vbn carries 1.2 uA at tt. One step moves two
* units across the loop's trim resistors (about 380 ohm), 0.9 mV at the
* output. Bit k is 2^k fingers.
XMU0   u0    vbn   vss   vss  sg13_lv_nmos w=0.3u l=5u        ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMU1   u1    vbn   vss   vss  sg13_lv_nmos w=0.6u l=5u ng=2   ad=0.159p as=0.159p pd=1.96u  ps=1.96u
XMU2   u2    vbn   vss   vss  sg13_lv_nmos w=1.2u l=5u ng=4   ad=0.273p as=0.273p pd=3.32u  ps=3.32u
XMU3   u3    vbn   vss   vss  sg13_lv_nmos w=2.4u l=5u ng=8   ad=0.501p as=0.501p pd=6.04u  ps=6.04u
XMU4   u4    vbn   vss   vss  sg13_lv_nmos w=4.8u l=5u ng=16  ad=0.957p as=0.957p pd=11.48u ps=11.48u
XMU5   u5    vbn   vss   vss  sg13_lv_nmos w=9.6u l=5u ng=32  ad=1.87p  as=1.87p  pd=22.36u ps=22.36u

* ----------------------------------------------------------------------------
* Steering switches, bit high to side B
* ----------------------------------------------------------------------------
* Switch width scales with the bit, so every unit finger sees the same
* drain voltage and the midscale step stays within 0.1 LSB. A unit on side
* B lowers senb, so the loop lowers OUTP, as a higher code must. The analog
* top drives dK and dKb make-before-break, so no unit is ever left open.
XSA0   sena  d0b   u0    vss  sg13_lv_nmos w=0.3u l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XSB0   senb  d0    u0    vss  sg13_lv_nmos w=0.3u l=0.13u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XSA1   sena  d1b   u1    vss  sg13_lv_nmos w=0.6u l=0.13u       ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XSB1   senb  d1    u1    vss  sg13_lv_nmos w=0.6u l=0.13u       ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XSA2   sena  d2b   u2    vss  sg13_lv_nmos w=1.2u l=0.13u       ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XSB2   senb  d2    u2    vss  sg13_lv_nmos w=1.2u l=0.13u       ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XSA3   sena  d3b   u3    vss  sg13_lv_nmos w=2.4u l=0.13u       ad=0.816p as=0.816p pd=5.48u  ps=5.48u
XSB3   senb  d3    u3    vss  sg13_lv_nmos w=2.4u l=0.13u       ad=0.816p as=0.816p pd=5.48u  ps=5.48u
XSA4   sena  d4b   u4    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2  ad=1.27p  as=1.27p  pd=8.26u  ps=8.26u
XSB4   senb  d4    u4    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2  ad=1.27p  as=1.27p  pd=8.26u  ps=8.26u
XSA5   sena  d5b   u5    vss  sg13_lv_nmos w=9.6u l=0.13u ng=4  ad=2.18p  as=2.18p  pd=13.82u ps=13.82u
XSB5   senb  d5    u5    vss  sg13_lv_nmos w=9.6u l=0.13u ng=4  ad=2.18p  as=2.18p  pd=13.82u ps=13.82u

.ends trim_dac
