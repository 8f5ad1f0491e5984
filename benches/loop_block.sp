guidewave offset loop and trim DAC on a stand-in signal chain
* ============================================================================
* loop_block.sp    Offset loop gain, margin, trim span and range
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
VDD    vdd     0      {vdd}
VPD    pd      0      0
VPDB   pdb     0      {vdd}
VBYP   byp     0      0
VBYPB  bypb    0      {vdd}

VKIT   vkit    0      1.2
IREF   kref    0      100u
XMK1   kref    kref   vkit   vkit   sg13_lv_pmos w=20u l=1u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u
XMK2   ibias   kref   vkit   vkit   sg13_lv_pmos w=20u l=1u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u
* The tail replicas see the supply in place of the gain stage's inputs
XBIAS  ibias   pd     pdb    vcg    vbn    vt1    vt2    vtb
+      vt1     vt2    vtb    vdd    vdd    vdd    vdd    vdd    vdd
+      vdd     0      bias

* Trim code 32, 0, 31, 63 in steps of 250 ns
VD5    d5      0      pwl(0 {vdd} 250n {vdd} 250.1n 0 750n 0 750.1n {vdd})
VD4    d4      0      pwl(0 0 500n 0 500.1n {vdd})
VD3    d3      0      pwl(0 0 500n 0 500.1n {vdd})
VD2    d2      0      pwl(0 0 500n 0 500.1n {vdd})
VD1    d1      0      pwl(0 0 500n 0 500.1n {vdd})
VD0    d0      0      pwl(0 0 500n 0 500.1n {vdd})
BD5    d5b     0      v = {vdd} - v(d5)
BD4    d4b     0      v = {vdd} - v(d4)
BD3    d3b     0      v = {vdd} - v(d3)
BD2    d2b     0      v = {vdd} - v(d2)
BD1    d1b     0      v = {vdd} - v(d1)
BD0    d0b     0      v = {vdd} - v(d0)

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
XLOOP  senp senn fltp fltn gatep gaten ina inb dioa diob sena senb byp bypb vbn vdd 0
+      offset_loop
XDAC   sena senb d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vbn 0 trim_dac

* Both filter paths broken together, probes in antiphase
VPA    gatep   fltp   dc 0   ac 0.5
VPB    gaten   fltn   dc 0   ac 0.5 180

* ----------------------------------------------------------------------------
* Stand-in for the signal chain
* ----------------------------------------------------------------------------
* Stand-in only, not a product block. The inputs sit at 0.2 V behind
* 21 ohm, and the differential sink current reaches OUTP and OUTN
* through 950 ohm with a 5 GHz pole. vchain = 0 opens the loop.
* The outputs sit at the macro's level, 0.74 V at 1.08 V to 0.84 V at
* 1.32 V, because the trim resistors are PMOS in triode and follow it.
VHA    holda   0      0.2
RHA    holda   ina    21
VHB    holdb   0      0.2
RHB    holdb   inb    21
VCHAIN kchain  0      1
BZT    0       zt     i = v(kchain) * (i(vha) - i(vhb))
RZT    zt      0      950
CZT    zt      0      33.5f
ESP    senp    0      vol = {0.4 * vterm + 0.308} + 0.5 * v(zt)
ESN    senn    0      vol = {0.4 * vterm + 0.308} - 0.5 * v(zt)

.options method=gear reltol=1e-4

.control
save all

* ----------------------------------------------------------------------------
* Operating point, full filter
* ----------------------------------------------------------------------------
op
let sink_a_ua = -1e6 * i(vha)
let sink_b_ua = -1e6 * i(vhb)
let loop_ma = -1e3 * i(vdd)
set supply_ma = "$&loop_ma"
echo "sink_a_ua = $&sink_a_ua"
echo "sink_b_ua = $&sink_b_ua"
echo "gate_cm_v = $&v(gatep)"
echo "dioa_v = $&v(dioa)"
echo "sena_v = $&v(sena)"

* ----------------------------------------------------------------------------
* Loop gain, full filter and bypassed
* ----------------------------------------------------------------------------
ac dec 40 10 10g
let loopgain = -(v(fltp) - v(fltn)) / (v(gatep) - v(gaten))
let loopmag = abs(loopgain)
let returnmag = abs(1 + loopgain)
meas ac dc_gain find loopmag at=10
meas ac corner when returnmag=1.41421 fall=1
wrdata loop_full.dat loopgain
let dc_loop_gain = dc_gain
let low_corner_mhz = 1e-6 * corner
echo "dc_loop_gain = $&dc_loop_gain"
echo "low_corner_mhz = $&low_corner_mhz"

alter vbyp dc = $&v(vdd)
alter vbypb dc = 0
ac dec 40 10 10g
let loopgain = -(v(fltp) - v(fltn)) / (v(gatep) - v(gaten))
let loopmag = abs(loopgain)
meas ac crossing when loopmag=1 fall=1
wrdata loop_search.dat loopgain

* Single-pole estimate of 1 % settling from the crossing
let search_crossing_mhz = 1e-6 * crossing
let search_settle_ns = 1e9 * 4.6 / (2 * pi * crossing)
echo "search_crossing_mhz = $&search_crossing_mhz"
echo "search_settle_ns = $&search_settle_ns"

* ----------------------------------------------------------------------------
* Trim codes 32, 0, 31, 63 (bypassed, closed loop)
* ----------------------------------------------------------------------------
tran 0.5n 1000n
let vout = v(senp) - v(senn)
meas tran v32 avg vout from=220n to=245n
meas tran v00 avg vout from=470n to=495n
meas tran v31 avg vout from=720n to=745n
meas tran v63 avg vout from=970n to=995n
let dac_span_mv = 1e3 * (v00 - v63)
let dac_lsb_mv = dac_span_mv / 63
let dac_mid_step_mv = 1e3 * (v31 - v32)
echo "dac_span_mv = $&dac_span_mv"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_mid_step_mv = $&dac_mid_step_mv"

* ----------------------------------------------------------------------------
* Range, loop opened, sinks held in saturation
* ----------------------------------------------------------------------------
* The gates are driven apart in 2 mV steps, and the range is the largest
* differential sink current at which the busier sink still has VDS above
* its VDSAT.
alter vchain dc = 0
set range_up = 0
set range_down = 0
foreach drive 0.002 0.004 0.006 0.008 0.010 0.012 0.014 0.016 0.018 0.020 0.022 0.024 0.026 0.028 0.030 0.032 0.034 0.036 0.038 0.040 0.042 0.044 0.046 0.048 0.050 0.052 0.054 0.056 0.058 0.060
  alter vpa dc = $drive
  alter vpb dc = -$drive
  op
  let headroom = v(ina) - @n.xloop.xmka01.nsg13_lv_nmos[vdss]
  let difference = 1e6 * (i(vhb) - i(vha))
  if headroom > 0
    set range_up = "$&difference"
  end
  destroy
  alter vpa dc = -$drive
  alter vpb dc = $drive
  op
  let headroom = v(inb) - @n.xloop.xmkb01.nsg13_lv_nmos[vdss]
  let difference = 1e6 * (i(vha) - i(vhb))
  if headroom > 0
    set range_down = "$&difference"
  end
  destroy
end
let range_ua = $range_up
if $range_down < $range_up
  let range_ua = $range_down
end
echo "range_up_ua = $range_up"
echo "range_down_ua = $range_down"
echo "range_ua = $&range_ua"
echo "supply_ma = $supply_ma"
.endc
.end
