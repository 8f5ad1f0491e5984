* ============================================================================
* out_buffer.spice    Open-drain NMOS pair into the 50 ohm loads
* ============================================================================

.subckt out_buffer inp inn outp outn vtb vss

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------
* 5.4 mA a side in 130 um (41 uA/um, gm/ID 8.1), gm 43 mS, gain 2.0 into 50 ohm.
* The 50 ohm load is off chip and does not track the rppd, so this stage
* carries the gain margin for the ss corners.
XMBA outn inp tail vss sg13_lv_nmos w=140u l=0.13u ng=28 ad=26.6p as=28.1p pd=150.6u ps=161.2u
XMBB outp inn tail vss sg13_lv_nmos w=140u l=0.13u ng=28 ad=26.6p as=28.1p pd=150.6u ps=161.2u

* 58 fF against 78 fF of gate-drain capacitance, short of full cancellation
XCNA inp outp cap_cmim w=7.2u l=7.2u
XCNB inn outn cap_cmim w=7.2u l=7.2u

* ----------------------------------------------------------------------------
* Tail, 128 UN units
* ----------------------------------------------------------------------------
* 10.7 mA at VDS 0.20 V
XMTB tail vtb vss vss sg13_lv_nmos w=672u l=0.5u ng=168 ad=127.7p as=127.7p pd=737.0u ps=737.0u

.ends out_buffer
