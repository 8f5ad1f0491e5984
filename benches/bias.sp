guidewave bias: settled operating point of the whole front end
* ============================================================================
* bias.sp    Headroom of the input stage and tails, settled
* ============================================================================
* The filter resistors are bypassed so that the loop settles within the run.
* They carry no DC current, so the operating point is that of the full filter.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32 bypasslevel=1
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

* The tails are inner nets of the core, spelt xgain.tail1 in the schematic and
* xgain_tail1 in the extracted netlist, which sets core_wires = 0
vnetlist  netlist 0 dc {core_wires}

* ----------------------------------------------------------------------------
* Tail copies
* ----------------------------------------------------------------------------
* Each copy has its tail's model, width, length and fingers (XMT1 and XMT2 in
* spice/core.spice, XMTB in spice/out_buffer.spice). The extracted core's
* devices are renumbered and merged, so the tails' own operating points
* cannot be read. The copies' gate and drain sources are set after the
* transient from the settled tail bias and tail node, and an operating point
* is solved, in which nothing else touches the copies. In a mismatch sample
* each copy draws its own mismatch, not its tail's.
vcopyg1   copyg1 0 dc 0
vcopyd1   copyd1 0 dc 0
xcopy1    copyd1 copyg1 0 0 sg13_lv_nmos w=1152u l=0.5u ng=72 ad=218.88p as=223.68p pd=1179.36u ps=1211.96u
vcopyg2   copyg2 0 dc 0
vcopyd2   copyd2 0 dc 0
xcopy2    copyd2 copyg2 0 0 sg13_lv_nmos w=896u l=0.5u ng=56 ad=170.24p as=175.04p pd=917.28u ps=949.88u
vcopygb   copygb 0 dc 0
vcopydb   copydb 0 dc 0
xcopyb    copydb copygb 0 0 sg13_lv_nmos w=4032u l=0.5u ng=168 ad=766.08p as=773.28p pd=4095.84u ps=4144.44u

* ----------------------------------------------------------------------------
* Load copies
* ----------------------------------------------------------------------------
* Each input stage's current is read on a copy of its load (XRD in
* spice/core.spice) at that side's settled drop, set after the transient as
* the tail copies are. A copy draws its own rppd mismatch, a fraction of a
* percent at this area. Copies of the common-gate device read up to 12%
* away over the samples at ss_cold, because of their own length draw.
vrdcopya  rdcopya 0 dc 0
xrdcopya  rdcopya 0 0 rppd w=10u l=2.65u b=0
vrdcopyb  rdcopyb 0 dc 0
xrdcopyb  rdcopyb 0 0 rppd w=10u l=2.65u b=0

.tran 0.5n 400n

.control
let schematic = @vnetlist[dc]
save xdut.cga xdut.cgb xdut.ina xdut.inb outp outn vdd#branch vterm#branch
+    xdut.xbuffer.tail xdut.vt1 xdut.vt2 xdut.vtb xdut.vcg xdut.vbn vdd
+    vrdcopya#branch vrdcopyb#branch
+    @n.xdut.xbias.xmn1a.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn1b.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2a.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2b.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2c.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2d.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2e.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2f.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2g.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn2h.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn3.nsg13_lv_nmos[ids]
+    @n.xdut.xbias.xmn4.nsg13_lv_nmos[ids]
if schematic > 0.5
  save xdut.xcore.xgain.tail1 xdut.xcore.xgain.tail2
else
  save xdut.xcore.xgain_tail1 xdut.xcore.xgain_tail2
end
run
meas tran cga  avg v(xdut.cga) from=350n to=400n
meas tran cgb  avg v(xdut.cgb) from=350n to=400n
meas tran ina  avg v(xdut.ina) from=350n to=400n
meas tran outcm avg v(outp) from=350n to=400n
meas tran idd  avg i(vdd)   from=350n to=400n
meas tran iterm avg i(vterm) from=350n to=400n
if schematic > 0.5
  meas tran tail1 avg v(xdut.xcore.xgain.tail1) from=350n to=400n
  meas tran tail2 avg v(xdut.xcore.xgain.tail2) from=350n to=400n
else
  meas tran tail1 avg v(xdut.xcore.xgain_tail1) from=350n to=400n
  meas tran tail2 avg v(xdut.xcore.xgain_tail2) from=350n to=400n
end
meas tran tailb avg v(xdut.xbuffer.tail) from=350n to=400n
meas tran gate1 avg v(xdut.vt1) from=350n to=400n
meas tran gate2 avg v(xdut.vt2) from=350n to=400n
meas tran gateb avg v(xdut.vtb) from=350n to=400n
let low = min(cga, cgb)
let tail_low = min(min(tail1, tail2), tailb)
let idd_ma = -idd * 1000
let iterm_ma = -iterm * 1000
echo "cg_out_min_v = $&low"
echo "tail_min_v = $&tail_low"
echo "in_v = $&ina"
echo "out_cm_v = $&outcm"
echo "idd_ma = $&idd_ma"
echo "iterm_ma = $&iterm_ma"

* Bias devices that set the input stages' current, and the levels for the
* load copies
meas tran vcg_v avg v(xdut.vcg) from=350n to=400n
meas tran vbn_v avg v(xdut.vbn) from=350n to=400n
meas tran supply avg v(vdd) from=350n to=400n
let drop_a = supply - cga
let drop_b = supply - cgb
meas tran i_xmn1a avg @n.xdut.xbias.xmn1a.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn1b avg @n.xdut.xbias.xmn1b.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2a avg @n.xdut.xbias.xmn2a.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2b avg @n.xdut.xbias.xmn2b.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2c avg @n.xdut.xbias.xmn2c.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2d avg @n.xdut.xbias.xmn2d.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2e avg @n.xdut.xbias.xmn2e.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2f avg @n.xdut.xbias.xmn2f.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2g avg @n.xdut.xbias.xmn2g.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn2h avg @n.xdut.xbias.xmn2h.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn3 avg @n.xdut.xbias.xmn3.nsg13_lv_nmos[ids] from=350n to=400n
meas tran i_xmn4 avg @n.xdut.xbias.xmn4.nsg13_lv_nmos[ids] from=350n to=400n
let master_diode = i_xmn1a + i_xmn1b
let master_resistor = i_xmn2a + i_xmn2b + i_xmn2c + i_xmn2d + i_xmn2e + i_xmn2f + i_xmn2g + i_xmn2h
let vbn_diode = i_xmn3
let vcg_replica = i_xmn4
let master_diode_ua = 1e6 * master_diode
let master_resistor_ua = 1e6 * master_resistor
let vbn_diode_ua = 1e6 * vbn_diode
let vcg_replica_ua = 1e6 * vcg_replica
echo "master_diode_ua = $&master_diode_ua"
echo "master_resistor_ua = $&master_resistor_ua"
echo "vbn_diode_ua = $&vbn_diode_ua"
echo "vcg_replica_ua = $&vcg_replica_ua"
echo "vcg_v = $&vcg_v"
echo "vbn_v = $&vbn_v"

* Tail copies at the settled bias
alter vcopyg1 dc = $&gate1
alter vcopyd1 dc = $&tail1
alter vcopyg2 dc = $&gate2
alter vcopyd2 dc = $&tail2
alter vcopygb dc = $&gateb
alter vcopydb dc = $&tailb
alter vrdcopya dc = $&drop_a
alter vrdcopyb dc = $&drop_b
op
let vds1 = @n.xcopy1.nsg13_lv_nmos[vds]
let vds2 = @n.xcopy2.nsg13_lv_nmos[vds]
let vdsb = @n.xcopyb.nsg13_lv_nmos[vds]
let vdsat1 = @n.xcopy1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xcopy2.nsg13_lv_nmos[vdss]
let vdsatb = @n.xcopyb.nsg13_lv_nmos[vdss]
let margin1 = vds1 - vdsat1
let margin2 = vds2 - vdsat2
let marginb = vdsb - vdsatb
let margin_low = min(min(margin1, margin2), marginb)
let current1 = 1000 * @n.xcopy1.nsg13_lv_nmos[ids]
let current2 = 1000 * @n.xcopy2.nsg13_lv_nmos[ids]
let currentb = 1000 * @n.xcopyb.nsg13_lv_nmos[ids]
echo "tail1_vds_v = $&vds1"
echo "tail2_vds_v = $&vds2"
echo "tailb_vds_v = $&vdsb"
echo "tail1_vdsat_v = $&vdsat1"
echo "tail2_vdsat_v = $&vdsat2"
echo "tailb_vdsat_v = $&vdsatb"
echo "tail1_margin_v = $&margin1"
echo "tail2_margin_v = $&margin2"
echo "tailb_margin_v = $&marginb"
echo "tail_margin_min_v = $&margin_low"
echo "tail1_ma = $&current1"
echo "tail2_ma = $&current2"
echo "tailb_ma = $&currentb"

* Input stages' currents on the load copies
let cg_a = -1000 * i(vrdcopya)
let cg_b = -1000 * i(vrdcopyb)
echo "cg_a_ma = $&cg_a"
echo "cg_b_ma = $&cg_b"
.endc
.end
