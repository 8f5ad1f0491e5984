* ============================================================================
* comparator.spice    StrongARM comparator with input filter and NAND latch
* ============================================================================
* q is high when inp is above inn at the rising edge of clk. Nothing conducts
* while clk is low or once the latch has decided.

.subckt comparator inp inn clk q qb vdd vss

* ----------------------------------------------------------------------------
* Input filter
* ----------------------------------------------------------------------------
* 2.27 kohm and 1.3 pF give 52 MHz at tt, tau 3.1 ns, settled long before
* the strobe 60 ns after a code change. The narrow band keeps the sampled
* amplifier noise near 1.3 mV rms, so a trial decision errs only within about
* 4 mV of the threshold. The cmim also absorbs the StrongARM kickback.
XRP    inp   gp    vss   rppd     w=0.5u  l=4.2u  b=0       ; 8.4 sq plus heads
XRN    inn   gn    vss   rppd     w=0.5u  l=4.2u  b=0
XCP    gp    vss         cap_cmim w=29.6u l=29.6u           ; 1.5 fF/um2, 1.3 pF
XCN    gn    vss         cap_cmim w=29.6u l=29.6u

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* 15 um2 each: 3.9 mV um / 3.9 um = 1.0 mV per device, 1.4 mV for the pair.
* L = 0.5 um keeps the drawn 2 nm length error at 0.4 % of beta.
XM1    dp    gp    tail  vss  sg13_lv_nmos w=30u  l=0.5u  ng=6 ad=4.5p   as=5.4p   pd=36u   ps=43u
XM2    dn    gn    tail  vss  sg13_lv_nmos w=30u  l=0.5u  ng=6 ad=4.5p   as=5.4p   pd=36u   ps=43u
* A weak tail keeps the pair at low overdrive while it integrates, so it
* gains more before the latch engages and the 2 nm length draw matters less.
* 16 um gave 2.2 mV sigma and 0.36 ns, 4 um gives 1.7 mV and 0.5 ns.
XMT    tail  clk   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------
* xn sits above the inp device, so it falls first when inp is higher.
* NMOS 4 um2 (2 mV draw, 0.4 % beta) and PMOS 2.1 um2 (1.5 mV), both
* divided by the pair gain at regeneration.
XM3    xn    xp    dp    vss  sg13_lv_nmos w=8u   l=0.5u  ng=2 ad=1.2p   as=2.4p   pd=8.6u  ps=17.2u
XM4    xp    xn    dn    vss  sg13_lv_nmos w=8u   l=0.5u  ng=2 ad=1.2p   as=2.4p   pd=8.6u  ps=17.2u
XM5    xn    xp    vdd   vdd  sg13_lv_pmos w=6u   l=0.35u ng=2 ad=0.9p   as=1.8p   pd=6.6u  ps=13.2u
XM6    xp    xn    vdd   vdd  sg13_lv_pmos w=6u   l=0.35u ng=2 ad=0.9p   as=1.8p   pd=6.6u  ps=13.2u

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* The inner nodes are precharged too, so no memory is left from the last
* decision. The devices are long and large although the nodes precharge in
* well under a nanosecond: at 1.08 V the input pair leaves the latch little
* gain, and 2u/0.13u devices (4 mV threshold draw, 1.5 % length draw) gave
* 5 mV rms of offset at ss_hot against 1.7 mV at tt. At 16u/1u (0.55 mV
* draw) the same eight samples at ss_hot give 1.8 mV rms. W/L is kept, so
* the precharge is as fast as before.
XMRXN  xn    clk   vdd   vdd  sg13_lv_pmos w=16u  l=1u    ng=4 ad=2.4p   as=3.6p   pd=17.2u ps=25.8u
XMRXP  xp    clk   vdd   vdd  sg13_lv_pmos w=16u  l=1u    ng=4 ad=2.4p   as=3.6p   pd=17.2u ps=25.8u
XMRDN  dp    clk   vdd   vdd  sg13_lv_pmos w=16u  l=1u    ng=4 ad=2.4p   as=3.6p   pd=17.2u ps=25.8u
XMRDP  dn    clk   vdd   vdd  sg13_lv_pmos w=16u  l=1u    ng=4 ad=2.4p   as=3.6p   pd=17.2u ps=25.8u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Two small inverters on each side give both StrongARM outputs the same load
* at every decision. Loading them straight with the latch gates made the
* load depend on the stored state, a hysteresis above 1 mV.
XMI1N  xnb   xn    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u   ; 2 fF on xn
XMI1P  xnb   xn    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMI2N  xpb   xp    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
XMI2P  xpb   xp    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMI3N  sn    xnb   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u   ; fan-out 2
XMI3P  sn    xnb   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u
XMI4N  rn    xpb   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMI4P  rn    xpb   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
* sn and rn are high in precharge, which holds the latch.
XMQP1  q     sn    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u   ; drives a kit buffer
XMQP2  q     qb    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMQN1  q     sn    sq    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMQN2  sq    qb    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMBP1  qb    rn    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMBP2  qb    q     vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMBN1  qb    rn    sqb   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMBN2  sqb   q     vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u

.ends comparator
