* ============================================================================
* core.spice    Drawn core: both input stages and the gain stage
* ============================================================================

* The core's wire estimates in spice/afe.spice apply to this schematic only
.param core_wires = 1

.subckt core ina inb cga cgb gain_p gain_n midp midn vcg vbn vt1 vt2 pd vdd vss

* ----------------------------------------------------------------------------
* Input stages and gain stage
* ----------------------------------------------------------------------------
xina   ina  cga  vcg vbn pd vdd vss                  input_stage
xinb   inb  cgb  vcg vbn pd vdd vss                  input_stage
xgain  cga  cgb  gain_p gain_n midp midn vt1 vt2 vdd vss gain_stage

.ends core

.subckt input_stage in out vcg vbn pd vdd vss

* ----------------------------------------------------------------------------
* Common-gate device and load
* ----------------------------------------------------------------------------
* 110 UCG fingers at 5.2 mA (9.4 uA/um, gm/ID 13, gm + gmb 74 mS), R_in 21 ohm.
* The drain carries 320 fF of overlap and junction, the largest part of the
* 74 ohm node, so the width stops here although gm/ID would still rise.
XMCG out vcg in vss sg13_lv_nmos w=550u l=0.13u ng=110 ad=104.5p as=106p pd=591.8u ps=602.4u

* 76 ohm, 0.39 V drop at 5.2 mA (0.80 V at ss_cold). Raised from 74 ohm to
* hold the transimpedance of every mismatch sample once the pairs' loads fell.
XRD  vdd out vss rppd w=10u l=2.65u b=0

* Local decoupling of the gate. Without it the replica's 1/gm (about 1 kohm)
* lets the gate follow the source through Cgs. The shared vcg moves both sides
* alike, so the differential response does not depend on this capacitor.
XCVG vcg vss cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Main sink, 55 UN units
* ----------------------------------------------------------------------------
* Each unit gives only 88 uA at VDS 0.25 V (L 0.5 um), so 55 units carry 4.8 mA.
* Separate instances, so that each draws its own length error.
XMS01 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS02 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS03 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS04 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS05 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS06 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS07 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS08 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS09 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS10 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS11 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS12 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS13 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS14 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS15 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS16 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS17 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS18 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS19 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS20 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS21 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS22 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS23 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS24 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS25 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS26 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS27 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS28 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS29 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS30 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS31 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS32 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS33 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS34 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS35 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS36 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS37 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS38 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS39 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS40 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS41 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS42 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS43 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS44 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS45 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS46 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS47 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS48 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS49 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS50 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS51 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS52 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS53 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS54 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS55 in vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Power-down clamp and C_int
* ----------------------------------------------------------------------------
* 2 um holds INA within 50 mV of VSS at 100 uA of photocurrent, 1.4 fF of drain
XMCL in pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 60 fF only. With the kit's gate overlap kept, the common-gate device and the
* sinks already bring the input node close to what the ladder wants, and a
* larger C_int closed the eye at ss (0.35 pF gave 40.3% at ss_cold).
XCIN in vss cap_cmim w=4u l=10u

.ends input_stage

.subckt gain_stage inp inn outp outn midp midn vt1 vt2 vdd vss

* ----------------------------------------------------------------------------
* First pair
* ----------------------------------------------------------------------------
* 2.75 mA a side in 90 um (31 uA/um, 1.25 gm-cell units a finger) into
* 119 ohm. The density sits above the cell's so that the node runs faster
* at the same 0.28 V drop, at the cost of the tails' headroom at ss_cold.
XM1A midn inp tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XM1B midp inn tail1 vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
XR1A vdd midn vss rppd w=6u l=2.53u b=0
XR1B vdd midp vss rppd w=6u l=2.53u b=0

* Cross-coupled 50 fF, below the 53 fF gate-drain capacitance of each device,
* cancels the Miller part of Cgd. Keep it at or below Cgd to avoid a negative
* input capacitance, which peaks the response.
XC1A inp midp cap_cmim w=5.7u l=5.7u
XC1B inn midn cap_cmim w=5.7u l=5.7u

* 72 fingers of 16 um, four for each finger pair as in the replica. Four
* times the 4 um unit brings VDSAT to the model's weak-inversion floor.
XMT1 tail1 vt1 vss vss sg13_lv_nmos w=1152u l=0.5u ng=72 ad=218.88p as=223.68p pd=1179.36u ps=1211.96u

* ----------------------------------------------------------------------------
* Second pair
* ----------------------------------------------------------------------------
* 2.1 mA a side in 70 um at the same density into 97 ohm. The 140 um buffer
* input makes this the slowest node, so its gain is kept low.
XM2A outn midp tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XM2B outp midn tail2 vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u
XR2A vdd outn vss rppd w=6u l=2.02u b=0
XR2B vdd outp vss rppd w=6u l=2.02u b=0

* 38 fF against 42 fF of gate-drain capacitance
XC2A midp outp cap_cmim w=5.0u l=5.0u
XC2B midn outn cap_cmim w=5.0u l=5.0u

* 56 fingers of 16 um, as the first pair's tail
XMT2 tail2 vt2 vss vss sg13_lv_nmos w=896u l=0.5u ng=56 ad=170.24p as=175.04p pd=917.28u ps=949.88u

.ends gain_stage
