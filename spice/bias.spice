* ============================================================================
* bias.spice    Constant-gm bias, gain-stage gm cell and tail replicas
* ============================================================================
.subckt bias ibias pd pdb vcg vbn vt1 vt2 vtb vr1 vr2 vrb cgp cgn midp midn gainp gainn
+ vdd vss

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* 100 uA at tt. The 4:1 pair over about 0.6 kohm of rppd sets its gm, so
* the common-gate stage follows the rppd.
* Every input stage's current follows this cell, and only about 70 mV
* lies across the rppd at ss_cold, so the units are wide, in weak
* inversion, and each a separate instance with its own length draw
* (5/0.13 um units spread the current 9% at one sigma). L stays at
* 0.26 um, because longer units make the current climb faster with
* temperature and cost transimpedance at ss_hot_bcs.
XMN1A  vn    vn    vss   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN1B  vn    vn    vss   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2A  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2B  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2C  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2D  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2E  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2F  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2G  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
XMN2H  vp    vn    src   vss  sg13_lv_nmos w=40u l=0.26u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u
* Two segments, each with its own draw
XRSRCA src   sr1   vss  rppd w=2u l=2.18u b=0
XRSRCB sr1   vss   vss  rppd w=2u l=2.18u b=0

* PMOS mirror, 1.6 uA/um at L = 1 um for VSG 0.54 V (0.56 V at ss_cold).
* Two instances a device, each with its own draw.
XMP1A  vn    vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP1B  vn    vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP2A  vp    vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP2B  vp    vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* vbn diode, one UN unit
XMP3A  vbn   vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP3B  vbn   vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMN3   vbn   vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* vcg replica, one UCG unit over 2 kohm of rppd
XMP4A  vcg   vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP4B  vcg   vp    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMN4   vcg   vcg   rep   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XRREP  rep   vss   vss  rppd w=2u l=15.4u b=0

* ----------------------------------------------------------------------------
* Gain-stage gm cell
* ----------------------------------------------------------------------------
* A second constant-gm cell at the pairs' own density, 5 um fingers at
* 120 uA (24 uA/um at tt). Its gm follows the rppd, so every stage fed from
* it holds gm R. XGC holds XGN2's drain near a fixed voltage. Without it
* the drain follows VDD, and DIBL moves gm R by 20 % over the corners.
* Mismatch: the diode side carries three units in three fingers, the
* resistor side one unit in 16 fingers, a density ratio of 16 where a 4:1
* cell has 4. The resistor's drop rises from 84 to 150 mV at ss_hot, so a
* threshold draw moves the current about half as much, and the diode's
* draw is shared by three fingers. Each device and each rppd segment is a
* separate instance, with its own length draw.
XGN1A  gn    gn    vss   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XGN1B  gn    gn    vss   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XGN1C  gn    gn    vss   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XGN2A  gd    gn    gsrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u
XGN2B  gd    gn    gsrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u
XGN2C  gd    gn    gsrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u
XGN2D  gd    gn    gsrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u
XGRSA  gsrc  gr1   vss  rppd w=2u l=2.2u b=0
XGRSB  gr1   gr2   vss  rppd w=2u l=2.2u b=0
XGRSC  gr2   gr3   vss  rppd w=2u l=2.2u b=0
XGRSD  gr3   vss   vss  rppd w=2u l=2.2u b=0
XGC    gp    gcas  gd    vss  sg13_lv_nmos w=80u  l=0.13u ng=16  ad=14.6p  as=16.1p  pd=88.06u  ps=98.66u

* Cascode gate, two diodes in weak inversion at a quarter unit
XGD1   gx    gx    vss   vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u
XGDC   gcas  gcas  gx    vss  sg13_lv_nmos w=20u  l=0.13u ng=4   ad=3.8p   as=5.3p   pd=23.04u  ps=31.06u

* PMOS mirror, 1.3 uA/um. L is held at 0.7 um because the gp net carries
* every copy's gate, and at 1 um it settled in 140 ns at ss_hot.
XGP1   gn    gp    vdd   vdd  sg13_lv_pmos w=268.8u l=0.7u ng=24  ad=61.2p  as=61.2p  pd=349.4u  ps=349.4u
XGP2   gp    gp    vdd   vdd  sg13_lv_pmos w=89.6u  l=0.7u ng=8   ad=20.4p  as=20.4p  pd=117u    ps=117u
XGP3   gcas  gp    vdd   vdd  sg13_lv_pmos w=22.4u  l=0.7u ng=2   ad=5.1p   as=5.1p   pd=29.1u   ps=29.1u

* Start-up, fed from the master's mirror. gk stays high until gn rises,
* so the cell cannot rest at zero while the master runs.
XGK1   gk    vp    vdd   vdd  sg13_lv_pmos w=2u   l=0.5u         ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
XGK2   gk    gn    vss   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XGK3   gp    gk    vss   vss  sg13_lv_nmos w=2u   l=0.5u         ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u

* ----------------------------------------------------------------------------
* Tail replicas
* ----------------------------------------------------------------------------
* Each replica is one finger a side of its stage, on the stage's own
* inputs, over that stage's tail fingers for one finger pair. The copy's
* current has nowhere to go but through the replica, so the tail gate
* (vt1, vt2, vtb) settles wherever the real tail, at the same voltage,
* carries its stage's share. Each pair takes 2.5 cell units, the buffer
* 4. The pairs run 25 % above the cell's density and the buffer below its
* old share, which holds the power at tt and moves bandwidth to the gain
* nodes. The replica tail gates (vr1, vr2, vrb) are ports of their own,
* tied to vt1, vt2 and vtb in the analog top, so that the loop bench can
* open each replica loop.
XGP4   vt1   gp    vdd   vdd  sg13_lv_pmos w=224u   l=0.7u ng=20  ad=51p    as=51p    pd=291.2u  ps=291.2u
XR1A   vt1   cgp   rt1   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XR1B   vt1   cgn   rt1   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XR1T   rt1   vr1   vss   vss  sg13_lv_nmos w=64u  l=0.5u  ng=4   ad=12.16p as=16.96p pd=65.52u  ps=98.12u

XGP5   vt2   gp    vdd   vdd  sg13_lv_pmos w=224u   l=0.7u ng=20  ad=51p    as=51p    pd=291.2u  ps=291.2u
XR2A   vt2   midp  rt2   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XR2B   vt2   midn  rt2   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XR2T   rt2   vr2   vss   vss  sg13_lv_nmos w=64u  l=0.5u  ng=4   ad=12.16p as=16.96p pd=65.52u  ps=98.12u

XGP6   vtb   gp    vdd   vdd  sg13_lv_pmos w=358.4u l=0.7u ng=32  ad=81.6p  as=81.6p  pd=465.9u  ps=465.9u
XRBA   vtb   gainp rtb   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XRBB   vtb   gainn rtb   vss  sg13_lv_nmos w=5u   l=0.13u        ad=1.7p   as=1.7p   pd=10.68u  ps=10.68u
XRBT   rtb   vrb   vss   vss  sg13_lv_nmos w=144u l=0.5u  ng=6   ad=27.36p as=34.56p pd=146.28u ps=194.88u

* ----------------------------------------------------------------------------
* Start-up from IBIAS
* ----------------------------------------------------------------------------
* IBIAS reaches the kick diode only while the core is off. Once vcg rises,
* XMKD takes all of IBIAS at 5 mV and XMKS falls below 2 nA, so IBIAS
* never sets the reference. XMKD's gate is on vcg because the master holds
* vn at only 0.29 to 0.37 V, where XMKD could not take IBIAS.
XMSW   ibias pdb   kick  vss  sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMK    kick  kick  vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMKS   vp    kick  vss   vss  sg13_lv_nmos w=2u  l=0.5u  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMKD   kick  vcg   vss   vss  sg13_lv_nmos w=40u l=0.13u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMDN   vn    pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMDP   vp    pdb   vdd   vdd  sg13_lv_pmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDB   vbn   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDC   vcg   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDK   kick  pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XGDN   gn    pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XGDP   gp    pdb   vdd   vdd  sg13_lv_pmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XGDK   gk    pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XGD2   gcas  pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XGDT1  vt1   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XGDT2  vt2   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XGDTB  vtb   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u

.ends bias
