guidewave loop: offset loop gain, full filter and bypassed
* ============================================================================
* loop.sp    Offset loop gain with both filter paths broken in antiphase
* ============================================================================
* One probe on each side between filter output and sensing gate, driven in
* antiphase, so that the differential loop is opened as a whole. The gates
* load the probes with a few fF only, so voltage injection is accurate.
* The tail replica loops of the bias block are opened the same way, one at
* a time, between each replica's tail gate and its vt net.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

.param search = 0
.param tail = 0

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32 bypasslevel={search}
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n gatep gaten
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

vprobep   gatep flt_p dc 0 ac 0.5
vproben   gaten flt_n dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Tail replica loops
* ----------------------------------------------------------------------------
* A second bias block drives its own core and buffer, which load the vt
* nets as in the macro and set every stage's input at its own level.
xrsource  rib   0                                               ibias_source
xrbias    rib 0 vdd rvcg rvbn rvt1 rvt2 rvtb rvr1 rvr2 rvrb
+         rcgp rcgn rmidp rmidn rgainp rgainn vdd 0             bias
xrcore    rina rinb rcgp rcgn rgainp rgainn rmidp rmidn rvcg rvbn rvt1 rvt2
+         0 vdd 0                                               core
xrbuffer  rgainp rgainn routp routn rvtb 0                      out_buffer
rrloadp   routp vterm 50
rrloadn   routn vterm 50

vprobe1   rvr1  rvt1 dc 0 ac {tail == 1 ? 1 : 0}
vprobe2   rvr2  rvt2 dc 0 ac {tail == 2 ? 1 : 0}
vprobe3   rvrb  rvtb dc 0 ac {tail == 3 ? 1 : 0}

.ac dec 20 1e3 20e9

.control
save flt_p flt_n gatep gaten
run
let loopgain = -(v(flt_p) - v(flt_n)) / (v(gatep) - v(gaten))
let loopmag = mag(loopgain)
let returnmag = mag(1 + loopgain)
meas ac dc_gain find loopmag at=1e3
meas ac corner when returnmag=1.41421 fall=1
wrdata loop_full.dat loopgain
let low_corner_mhz = 1e-6 * corner
echo "dc_loop_gain = $&dc_gain"
echo "low_corner_mhz = $&low_corner_mhz"

alterparam search = 1
reset
save flt_p flt_n gatep gaten
run
let loopgain = -(v(flt_p) - v(flt_n)) / (v(gatep) - v(gaten))
let loopmag = mag(loopgain)
meas ac dc_search find loopmag at=1e3
wrdata loop_search.dat loopgain
echo "dc_loop_gain_search = $&dc_search"

* Replica loops, one at a time. measure/loop.py takes the worst margin.
alterparam search = 0
alterparam tail = 1
reset
save rvt1 rvr1
run
let tgain1 = -v(rvt1) / v(rvr1)
let tmag1 = db(tgain1)
meas ac tdc1 find tmag1 at=1e3
wrdata loop_tail1.dat tgain1
echo "tail1_loop_gain_db = $&tdc1"

alterparam tail = 2
reset
save rvt2 rvr2
run
let tgain2 = -v(rvt2) / v(rvr2)
let tmag2 = db(tgain2)
meas ac tdc2 find tmag2 at=1e3
wrdata loop_tail2.dat tgain2
echo "tail2_loop_gain_db = $&tdc2"

alterparam tail = 3
reset
save rvtb rvrb
run
let tgain3 = -v(rvtb) / v(rvrb)
let tmag3 = db(tgain3)
meas ac tdc3 find tmag3 at=1e3
wrdata loop_tail3.dat tgain3
echo "tail_buffer_loop_gain_db = $&tdc3"
.endc
.end
