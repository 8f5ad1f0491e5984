* ============================================================================
* gain_stage.spice    Two resistively loaded NMOS pairs in cascade
* ============================================================================

.subckt gain_stage inp inn outp outn midp midn vt1 vt2 vdd vss

* ----------------------------------------------------------------------------
* First pair
* ----------------------------------------------------------------------------
* 2.2 mA a side in 90 um (24 uA/um, one gm-cell unit a finger), gain 2.8
* into 148 ohm at tt. The drop of 0.28 V at ss_cold leaves the second
* pair's tail 0.15 V.
XM1A midn inp tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XM1B midp inn tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XR1A vdd midn vss rppd w=6u l=3.15u b=0
XR1B vdd midp vss rppd w=6u l=3.15u b=0

* Cross-coupled 50 fF, below the 54 fF gate-drain capacitance of each device,
* cancels the Miller part of Cgd. Keep it at or below Cgd to avoid a negative
* input capacitance, which peaks the response.
XC1A inp midp cap_cmim w=5.7u l=5.7u
XC1B inn midn cap_cmim w=5.7u l=5.7u

* 72 UN units, four for each finger pair as in the replica
XMT1 tail1 vt1 vss vss sg13_lv_nmos w=288u l=0.5u ng=72 ad=55.3p as=55.3p pd=319.7u ps=319.7u

* ----------------------------------------------------------------------------
* Second pair
* ----------------------------------------------------------------------------
* 1.7 mA a side in 70 um at the same density, gain 1.8 into 121 ohm. The
* 140 um buffer input makes this the slowest node, so its gain is kept low.
XM2A outn midp tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2B outp midn tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XR2A vdd outn vss rppd w=6u l=2.52u b=0
XR2B vdd outp vss rppd w=6u l=2.52u b=0

* 38 fF against 42 fF of gate-drain capacitance
XC2A midp outp cap_cmim w=5.0u l=5.0u
XC2B midn outn cap_cmim w=5.0u l=5.0u

* 56 UN units
XMT2 tail2 vt2 vss vss sg13_lv_nmos w=224u l=0.5u ng=56 ad=43.0p as=43.0p pd=248.6u ps=248.6u

.ends gain_stage
