* ============================================================================
* gain_stage.spice    Two resistively loaded NMOS pairs in cascade
* ============================================================================

.subckt gain_stage inp inn outp outn midp midn vt1 vt2 vdd vss

* ----------------------------------------------------------------------------
* First pair
* ----------------------------------------------------------------------------
* 2.9 mA a side in 90 um (32 uA/um, gm/ID 8.9, fT 35 GHz), gain 3.7 into 164 ohm.
* The pair takes the larger share of the gain because its load node is the
* fastest in the chain (own drain and the 70 um of pair 2 only).
XM1A midn inp tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XM1B midp inn tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XR1A vdd midn vss rppd w=6u l=2.94u b=0
XR1B vdd midp vss rppd w=6u l=2.94u b=0

* Cross-coupled 41 fF, below the 54 fF gate-drain capacitance of each device,
* cancels the Miller part of Cgd. Keep it at or below Cgd to avoid a negative
* input capacitance, which peaks the response.
XC1A inp midp cap_cmim w=5.7u l=5.7u
XC1B inn midn cap_cmim w=5.7u l=5.7u

* 73 UN units, 5.8 mA at VDS 0.17 V
XMT1 tail1 vt1 vss vss sg13_lv_nmos w=288u l=0.5u ng=72 ad=55.3p as=55.3p pd=319.7u ps=319.7u

* ----------------------------------------------------------------------------
* Second pair
* ----------------------------------------------------------------------------
* 2.5 mA a side in 70 um (35 uA/um, gm/ID 8.6, fT 38 GHz), gain 2.5 into 133 ohm.
* The 130 um buffer input makes this the slowest node, so its gain is kept low.
XM2A outn midp tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2B outp midn tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XR2A vdd outn vss rppd w=6u l=2.72u b=0
XR2B vdd outp vss rppd w=6u l=2.72u b=0

* 30 fF against 42 fF of gate-drain capacitance
XC2A midp outp cap_cmim w=5.0u l=5.0u
XC2B midn outn cap_cmim w=5.0u l=5.0u

* The tail sits at 0.09 V (0.08 V at ss_cold), below saturation, because the
* first pair drops 0.47 V. There 89 units carry 4.9 mA, 55 uA each, and the
* current follows the headroom more than vbn.
XMT2 tail2 vt2 vss vss sg13_lv_nmos w=224u l=0.5u ng=56 ad=43.0p as=43.0p pd=248.6u ps=248.6u

.ends gain_stage
