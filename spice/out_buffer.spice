* ============================================================================
* out_buffer.spice    Open-drain NMOS pair into the 50 ohm loads
* ============================================================================

.subckt out_buffer inp inn outp outn vtb vss

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------
* 7.0 mA a side in 140 um (50 uA/um, 2 gm-cell units a finger), gain
* about 2.3 into 50 ohm at tt. The load is off chip, so the gain follows the rppd
* only through the tail current. That current goes about as R^-1.3, so
* at this density gm goes only about as R^-0.5 and cancels about half of
* the common-gate load's spread. More current at ss_hot_bcs would take
* the outputs below the offset loop's input range.
XMBA outn inp tail vss sg13_lv_nmos w=140u l=0.13u ng=28 ad=26.6p as=28.1p pd=150.6u ps=161.2u
XMBB outp inn tail vss sg13_lv_nmos w=140u l=0.13u ng=28 ad=26.6p as=28.1p pd=150.6u ps=161.2u

* 78 fF against 84 fF of gate-drain capacitance
XCNA inp outp cap_cmim w=7.2u l=7.2u
XCNB inn outn cap_cmim w=7.2u l=7.2u

* ----------------------------------------------------------------------------
* Tail, 168 fingers of 24 um
* ----------------------------------------------------------------------------
* Six fingers for each finger pair as in the replica. At six times the 4 um
* unit the tail holds 19 mV over VDSAT at ss_cold.
XMTB tail vtb vss vss sg13_lv_nmos w=4032u l=0.5u ng=168 ad=766.08p as=773.28p pd=4095.84u ps=4144.44u

.ends out_buffer
