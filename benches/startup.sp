guidewave bias start-up from a zero state and from power-down release
* ============================================================================
* startup.sp    Bias start-up and power-down release
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
VDD    vdd     0      pwl(0 0 10n {vdd})
VPD    pdsrc   0      pwl(0 0 400n 0 400.05n {vdd} 600n {vdd} 600.05n 0)
RPD    pdsrc   pd     50
XINV   pdb     pd     vdd    0      sg13g2_inv_1

* IBIAS from an off-chip PMOS mirror on its own supply
VKIT   vkit    0      1.2
IREF   kref    0      100u
XMK1   kref    kref   vkit   vkit   sg13_lv_pmos w=20u l=1u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u
XMK2   ibk     kref   vkit   vkit   sg13_lv_pmos w=20u l=1u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XBIAS  ibias   pd     pdb    vcg    vbn    vt1    vt2    vtb
+      vt1     vt2    vtb    cgp    cgn    midp   midn   gainp  gainn
+      vdd     0      bias

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
* The core itself loads vcg, vbn, vt1 and vt2. The 20 UN gates of the loop and
* the DAC add to vbn.
XLBN   0       vbn    0      0      sg13_lv_nmos w=80u l=0.5u ng=20 ad=15.2p as=15.2p pd=87.7u ps=87.7u
XCORE  ina     inb    cgp    cgn    gainp  gainn  midp   midn   vcg    vbn
+      vt1     vt2    pd     vdd    0      core
XBUF   gainp   gainn  outp   outn   vtb    0      out_buffer
RTP    outp    vdd    50
RTN    outn    vdd    50

* ----------------------------------------------------------------------------
* Sensing devices
* ----------------------------------------------------------------------------
VSN    vdd     sn     0
XSN    sn      vbn    0      0      sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
VSC    vdd     sc     0
XSC    sc      vcg    scs    0      sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRSC   scs     0      0      rppd w=2u l=15.4u b=0
VSB    ibk     ibias  0

* One tail finger per stage, its drain held at that stage's tail voltage,
* carries one finger's share of the tail. Scaled by the finger count it
* gives the tail current.
* The tails are inner nets of the core, spelt xgain.tail1 in the schematic and
* xgain_tail1 in the extracted netlist, which sets core_wires = 0
.if (core_wires == 1)
ES1    fs1     0      xcore.xgain.tail1  0  1
ES2    fs2     0      xcore.xgain.tail2  0  1
.else
ES1    fs1     0      xcore.xgain_tail1  0  1
ES2    fs2     0      xcore.xgain_tail2  0  1
.endif
VS1    fs1     st1    0
XS1    st1     vt1    0      0      sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
VS2    fs2     st2    0
XS2    st2     vt2    0      0      sg13_lv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
ESBF   fsb     0      xbuf.tail    0  1
VSBF   fsb     stb    0
XSBF   stb     vtb    0      0      sg13_lv_nmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u

.options method=gear reltol=1e-4
.tran 0.1n 900n uic

.control
save i(vsn) i(vsc) i(vdd) i(vsb) i(vs1) i(vs2) i(vsbf) v(vbn) v(vcg) v(scs) @n.xsc.nsg13_lv_nmos[gm] @n.xsc.nsg13_lv_nmos[gmb]
run

* final currents of each phase
meas tran in_a  avg i(vsn) from=350n to=395n
meas tran ic_a  avg i(vsc) from=350n to=395n
meas tran in_b  avg i(vsn) from=850n to=895n
meas tran ic_b  avg i(vsc) from=850n to=895n
meas tran i1_a  avg i(vs1) from=350n to=395n
meas tran i2_a  avg i(vs2) from=350n to=395n
meas tran ib_a  avg i(vsbf) from=350n to=395n
meas tran i1_b  avg i(vs1) from=850n to=895n
meas tran i2_b  avg i(vs2) from=850n to=895n
meas tran ibf_b avg i(vsbf) from=850n to=895n
meas tran ib_pd avg i(vsb) from=550n to=595n
meas tran idd_pd avg i(vdd) from=550n to=595n
meas tran ib_on avg i(vsb) from=850n to=895n
meas tran vcg_src avg v(scs) from=850n to=895n
meas tran gm_unit avg @n.xsc.nsg13_lv_nmos[gm] from=850n to=895n
meas tran gmb_unit avg @n.xsc.nsg13_lv_nmos[gmb] from=850n to=895n
meas tran vbn_fin avg v(vbn) from=850n to=895n
meas tran vcg_fin avg v(vcg) from=850n to=895n

* last exit from the 5 % band
let err_na = abs(i(vsn)/in_a - 1)
let err_ca = abs(i(vsc)/ic_a - 1)
let err_nb = abs(i(vsn)/in_b - 1)
let err_cb = abs(i(vsc)/ic_b - 1)
let err_1a = abs(i(vs1)/i1_a - 1)
let err_2a = abs(i(vs2)/i2_a - 1)
let err_ba = abs(i(vsbf)/ib_a - 1)
let err_1b = abs(i(vs1)/i1_b - 1)
let err_2b = abs(i(vs2)/i2_b - 1)
let err_bb = abs(i(vsbf)/ibf_b - 1)
meas tran t_na when err_na=0.05 cross=last from=0    to=395n
meas tran t_ca when err_ca=0.05 cross=last from=0    to=395n
meas tran t_nb when err_nb=0.05 cross=last from=600n to=895n
meas tran t_cb when err_cb=0.05 cross=last from=600n to=895n
meas tran t_1a when err_1a=0.05 cross=last from=0    to=395n
meas tran t_2a when err_2a=0.05 cross=last from=0    to=395n
meas tran t_ba when err_ba=0.05 cross=last from=0    to=395n
meas tran t_1b when err_1b=0.05 cross=last from=600n to=895n
meas tran t_2b when err_2b=0.05 cross=last from=600n to=895n
meas tran t_bb when err_bb=0.05 cross=last from=600n to=895n

let settle_a = max(max(max(t_na, t_ca), max(t_1a, t_2a)), t_ba)
let settle_b = max(max(max(t_nb, t_cb), max(t_1b, t_2b)), t_bb) - 600n
let settle_ns = 1e9*max(settle_a, settle_b)
let zero_ns = 1e9*settle_a
let release_ns = 1e9*settle_b
let ibias_pd_ua = 1e6*ib_pd
let ibias_on_ua = 1e6*ib_on
let idd_pd_ua = -1e6*idd_pd
let vbn_unit_ua = 1e6*in_b
let vcg_unit_ua = 1e6*ic_b
echo "settle_ns = $&settle_ns"
echo "settle_zero_ns = $&zero_ns"
echo "settle_release_ns = $&release_ns"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "ibias_on_ua = $&ibias_on_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vcg_unit_ua = $&vcg_unit_ua"

* Tail currents after release, finger reading times the finger count
let tail1_ma = 1e3*72*i1_b
let tail2_ma = 1e3*56*i2_b
let tailb_ma = 1e3*168*ibf_b
echo "tail1_ma = $&tail1_ma"
echo "tail2_ma = $&tail2_ma"
echo "tail_buffer_ma = $&tailb_ma"

* Input resistance of 30 common-gate units, 1/(gm + gmb)
let cg_rin_ohm = 1 / (30 * (gm_unit + gmb_unit))
echo "cg_rin_ohm = $&cg_rin_ohm"
.endc
.end
