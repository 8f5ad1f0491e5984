guidewave ladder: bandwidth with the coil and with the whole coil shorted
* ============================================================================
* ladder.sp    Coil gain of the input ladder
* ============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0 ac 1

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.ac dec 40 1e6 30e9

.control
save outp outn
run
let zt_db = db(v(outp) - v(outn))
meas ac zt100 find zt_db at=100e6
let edge = zt100 - 3
meas ac f3db when zt_db=edge fall=last
let bw_coil = f3db / 1e9
echo "bw_coil_ghz = $&bw_coil"

* bond and L_int shorted together
alterparam bond_scale = 1e-6
alterparam coil_scale = 1e-6
reset
save outp outn
run
let zt_db = db(v(outp) - v(outn))
meas ac zs100 find zt_db at=100e6
let edge = zs100 - 3
meas ac fshort when zt_db=edge fall=last
let bw_short = fshort / 1e9
let ratio = ac1.bw_coil / bw_short
echo "bw_short_ghz = $&bw_short"
echo "bw_ratio = $&ratio"
.endc
.end
