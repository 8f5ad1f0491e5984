* ============================================================================
* bias.spice    Constant-gm bias with IBIAS start-up
* ============================================================================
.subckt bias ibias pd pdb vcg vbn vdd vss

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* UCG units at 100 uA (gm 1.05 mS at tt). The 4:1 pair over about 1 kohm
* of rppd sets that gm, so the common-gate stage follows the rppd.
XMN1   vn    vn    vss   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMN2A  vp    vn    src   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMN2B  vp    vn    src   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMN2C  vp    vn    src   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMN2D  vp    vn    src   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XRSRC  src   vss   vss  rppd w=2u l=7.3u b=0

* PMOS mirror, 3 uA/um at L=0.5 for VSG 0.55 V (0.57 V at ss_cold)
XMP1   vn    vp    vdd   vdd  sg13_lv_pmos w=32u l=0.5u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMP2   vp    vp    vdd   vdd  sg13_lv_pmos w=32u l=0.5u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* vbn diode, one UN unit
XMP3   vbn   vp    vdd   vdd  sg13_lv_pmos w=32u l=0.5u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMN3   vbn   vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* vcg replica, one UCG unit over 2 kohm of rppd
XMP4   vcg   vp    vdd   vdd  sg13_lv_pmos w=32u l=0.5u ng=4 ad=7.28p as=7.28p pd=41.82u ps=41.82u
XMN4   vcg   vcg   rep   vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XRREP  rep   vss   vss  rppd w=2u l=15.4u b=0

* ----------------------------------------------------------------------------
* Start-up from IBIAS
* ----------------------------------------------------------------------------
* IBIAS reaches the kick diode only while the core is off. Once vn rises,
* XMKD takes all of IBIAS at 10 mV and XMKS falls below 1 nA, so IBIAS
* never sets the reference.
XMSW   ibias pdb   kick  vss  sg13_lv_nmos w=4u  l=0.13u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMK    kick  kick  vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMKS   vp    kick  vss   vss  sg13_lv_nmos w=2u  l=0.5u  ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMKD   kick  vn    vss   vss  sg13_lv_nmos w=40u l=0.13u ng=4 ad=9.1p as=9.1p pd=51.82u ps=51.82u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMDN   vn    pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMDP   vp    pdb   vdd   vdd  sg13_lv_pmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDB   vbn   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDC   vcg   pd    vss   vss  sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMDK   kick  pd    vss   vss  sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u  ps=2.68u

.ends bias
