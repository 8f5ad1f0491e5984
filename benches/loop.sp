guidewave loop: offset loop gain, full filter and bypassed
* ============================================================================
* loop.sp    Offset loop gain with both filter paths broken in antiphase
* ============================================================================
* One probe on each side between filter output and sensing gate, driven in
* antiphase, so that the differential loop is opened as a whole. The gates
* load the probes with a few fF only, so voltage injection is accurate.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

.param search = 0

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

.ac dec 20 1e3 20e9

.control
save flt_p flt_n gatep gaten
run
let loopgain = -(v(flt_p) - v(flt_n)) / (v(gatep) - v(gaten))
let loopmag = mag(loopgain)
meas ac dc_gain find loopmag at=1e3
wrdata loop_full.dat loopgain
echo "dc_loop_gain = $&dc_gain"

alterparam search = 1
reset
save flt_p flt_n gatep gaten
run
let loopgain = -(v(flt_p) - v(flt_n)) / (v(gatep) - v(gaten))
let loopmag = mag(loopgain)
meas ac dc_search find loopmag at=1e3
wrdata loop_search.dat loopgain
echo "dc_loop_gain_search = $&dc_search"
.endc
.end
