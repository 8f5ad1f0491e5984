* ============================================================================
* out_buffer.spice    Open-drain NMOS pair into the 50 ohm loads
* ============================================================================

.subckt out_buffer inp inn outp outn vbn vss

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------
* 5.4 mA a side in 130 um (41 uA/um, gm/ID 8.1), gm 43 mS, gain 2.0 into 50 ohm.
* The 50 ohm load is off chip and does not track the rppd, so this stage
* carries the gain margin for the ss corners.
XMBA outn inp tail vss sg13_lv_nmos w=130u l=0.13u ng=26 ad=24.7p as=26.2p pd=139.9u ps=150.5u
XMBB outp inn tail vss sg13_lv_nmos w=130u l=0.13u ng=26 ad=24.7p as=26.2p pd=139.9u ps=150.5u

* 58 fF against 78 fF of gate-drain capacitance, short of full cancellation
XCNA inp outp cap_cmim w=6.2u l=6.2u
XCNB inn outn cap_cmim w=6.2u l=6.2u

* ----------------------------------------------------------------------------
* Tail, 128 UN units
* ----------------------------------------------------------------------------
* 10.7 mA at VDS 0.20 V
XMTB tail vbn vss vss sg13_lv_nmos w=512u l=0.5u ng=128 ad=97.28p as=98.48p pd=560.6u ps=569.2u

.ends out_buffer
