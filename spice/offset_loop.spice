* ============================================================================
* offset_loop.spice    Offset loop filter, sensing pair and sinks
* ============================================================================
.subckt offset_loop senp senn fltp fltn gatep gaten ina inb dioa diob sena senb byp bypb vbn vdd vss

* ----------------------------------------------------------------------------
* Trim resistors
* ----------------------------------------------------------------------------
* The trim DAC sinks its units from sena and senb. Filter and gates draw no
* DC current, so the DAC current flows in these resistors only and shifts
* the sensed output ahead of the filter. A code step then settles with the
* loop's own response instead of driving INA directly.
* Each resistor is a PMOS in triode (gate at VSS, well at VDD), not an
* rppd. The DAC unit follows the constant-gm bias, and unit current times
* an rppd spreads 1.7 to 1 over the corners. The triode's resistance rises
* where the unit current falls, and at minimum length the LSB holds within
* 0.86 to 0.99 mV over the corners. The short channel also keeps the gate
* area, which loads each output, near 1.6 um2. About 380 ohm at tt. The
* resistance follows the output common mode, so the stand-in bench must
* sit at the macro's level.
XRTA   sena  vss   senp  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=3.3p as=3.3p pd=21.5u ps=21.5u
XRTB   senb  vss   senn  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=2 ad=3.3p as=3.3p pd=21.5u ps=21.5u

* ----------------------------------------------------------------------------
* Search centring unit
* ----------------------------------------------------------------------------
* Half of the trim DAC's LSB unit (0.3u x 10u against 0.3u x 5u), on side A
* while byp is high and on side B once it falls. The search therefore
* weighs an output half an LSB above the final one, and its residual, 0 to
* +1 LSB as the comparator sees it, ends within -1/2 to +1/2 LSB. The unit
* is open for one inverter delay as byp falls, which moves a few aC.
XMUH   uh    vbn   vss   vss  sg13_lv_nmos w=0.3u l=10u       ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XSAH   sena  byp   uh    vss  sg13_lv_nmos w=0.3u l=0.13u     ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XSBH   senb  bypb  uh    vss  sg13_lv_nmos w=0.3u l=0.13u     ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ----------------------------------------------------------------------------
* Filter and bypass
* ----------------------------------------------------------------------------
* RF is 370 squares of rhigh (about 510 kohm), above the usual 220 kohm,
* so that the closed-loop corner stays under 1 MHz at ff_cold with bcs
* passives, where the loop gain is highest (41). CF is 20.5 pF of cmim,
* 0.027 mm2 for both sides. CF doubled with the loop gain to hold the
* search crossing, which the bypass gates set, near where it was.
XRFA   sena  fltp  vss   rhigh w=0.5u l=175u b=0
XRFB   senb  fltn  vss   rhigh w=0.5u l=175u b=0
XCFA   fltp  vss   cap_cmim w=117u l=117u
XCFB   fltn  vss   cap_cmim w=117u l=117u

* Bypass gates. The PMOS carries most of the current near 1 V. 1.0 um sets
* the search crossing low enough for 68 deg at ff_cold, where the signal
* path's gain is highest, and still settles a trial within 60 ns at ss_hot.
XTPA   sena  bypb  fltp  vdd  sg13_lv_pmos w=1.0u l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTNA   sena  byp   fltp  vss  sg13_lv_nmos w=1.0u l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTPB   senb  bypb  fltn  vdd  sg13_lv_pmos w=1.0u l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTNB   senb  byp   fltn  vss  sg13_lv_nmos w=1.0u l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Sensing pair
* ----------------------------------------------------------------------------
* Four UCG units a side at 50 uA each (gm 0.62 mS, gm/ID 13 at tt). Half
* the reference density keeps the tail at 0.26 V at ss_cold.
XMSA1  dioa  gatep tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSA2  dioa  gatep tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSA3  dioa  gatep tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSA4  dioa  gatep tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSB1  diob  gaten tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSB2  diob  gaten tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSB3  diob  gaten tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMSB4  diob  gaten tail  vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u

* tail, four UN units
XMT1   tail  vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMT2   tail  vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMT3   tail  vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMT4   tail  vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* ----------------------------------------------------------------------------
* Replica and DC removal
* ----------------------------------------------------------------------------
* Half-size copy of the pair at the same density, two units on each gate.
* Its tail sits within 3 mV of the main tail and its current holds no
* differential signal. XMPRA and XMPRB return 92 % of each side's pair
* current, and the rest is the PMOS diode's standing bias. This holds each
* sink near 430 uA at tt.
XMRA1  rep   gatep rtail vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMRA2  rep   gatep rtail vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMRB1  rep   gaten rtail vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMRB2  rep   gaten rtail vss  sg13_lv_nmos w=5u  l=0.13u ad=1.7p  as=1.7p  pd=10.68u ps=10.68u
XMRT1  rtail vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMRT2  rtail vbn   vss   vss  sg13_lv_nmos w=4u  l=0.5u  ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* 2 uA/um at L=0.26, VSG 0.51 V at ss_cold
XMPR   rep   rep   vdd   vdd  sg13_lv_pmos w=100u l=0.26u ng=20 ad=19.8p as=19.8p pd=112.9u ps=112.9u
XMPRA  dioa  rep   vdd   vdd  sg13_lv_pmos w=91.8u l=0.26u ng=18 ad=18.2p as=18.2p pd=103.6u ps=103.6u
XMPRB  diob  rep   vdd   vdd  sg13_lv_pmos w=91.8u l=0.26u ng=18 ad=18.2p as=18.2p pd=103.6u ps=103.6u

* ----------------------------------------------------------------------------
* PMOS fold, 1 to 2
* ----------------------------------------------------------------------------
* About 16 uA in 20 um gives VSG 0.44 V (0.48 V at ss_cold), so the pair
* keeps 0.34 V of drain-source voltage at 1.08 V. dioa and diob are ports
* only to carry the analog top's wire estimate. Part of the loop gain is
* taken here rather than in the NMOS mirror, because one NMOS diode unit
* against 26 sink gates put a pole near 60 MHz, under the search crossing
* at ff_cold.
XMPDA  dioa  dioa  vdd   vdd  sg13_lv_pmos w=20u  l=0.26u ng=2  ad=3.8p  as=6.8p  pd=20.76u ps=40.68u
XMPMA  mira  dioa  vdd   vdd  sg13_lv_pmos w=40u  l=0.26u ng=4  ad=9.1p  as=9.1p  pd=51.82u ps=51.82u
XMPDB  diob  diob  vdd   vdd  sg13_lv_pmos w=20u  l=0.26u ng=2  ad=3.8p  as=6.8p  pd=20.76u ps=40.68u
XMPMB  mirb  diob  vdd   vdd  sg13_lv_pmos w=40u  l=0.26u ng=4  ad=9.1p  as=9.1p  pd=51.82u ps=51.82u

* ----------------------------------------------------------------------------
* NMOS mirror, 2 to 26
* ----------------------------------------------------------------------------
* Sink units are UN-sized at about 16 uA at tt (4 uA/um), so each stays
* saturated at 0.2 V up to about 30 uA. Every unit is its own instance
* for the 2 nm draw. With the fold's 1 to 2, 26 units hold the DC loop
* gain near 18 at ss_hot.
XMNDA1 mira  mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMNDA2 mira  mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMNDB1 mirb  mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMNDB2 mirb  mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u

XMKA01  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA02  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA03  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA04  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA05  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA06  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA07  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA08  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA09  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA10  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA11  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA12  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA13  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA14  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA15  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA16  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA17  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA18  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA19  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA20  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA21  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA22  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA23  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA24  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA25  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKA26  ina   mira  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB01  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB02  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB03  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB04  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB05  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB06  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB07  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB08  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB09  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB10  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB11  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB12  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB13  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB14  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB15  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB16  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB17  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB18  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB19  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB20  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB21  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB22  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB23  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB24  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB25  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
XMKB26  inb   mirb  vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u

.ends offset_loop
