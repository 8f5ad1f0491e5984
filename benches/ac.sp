guidewave ac: transimpedance and bandwidth with the 1.5 pF photodiode
* ============================================================================
* ac.sp    Transimpedance and -3 dB bandwidth of the whole front end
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
let zt     = mag(v(outp) - v(outn))
let zt_db  = db(v(outp) - v(outn))
meas ac zt100 find zt_db at=100e6
let edge = zt100 - 3
meas ac f3db when zt_db=edge fall=last
meas ac peak max zt_db from=100e6 to=30e9
let bw = f3db / 1e9
let peaking = peak - zt100
let zt_re = real(v(outp) - v(outn))
meas ac re100 find zt_re at=100e6
let zt_im = imag(v(outp) - v(outn))
let polarity = re100 / abs(re100)
wrdata ac_response.txt zt_db
wrdata ac_complex.txt zt_re zt_im
echo "zt_dbohm = $&zt100"
echo "polarity = $&polarity"
echo "bw_ghz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
