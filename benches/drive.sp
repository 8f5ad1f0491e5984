guidewave drive: amplifier alone, test current straight into INA
* ============================================================================
* drive.sp    Gain and bandwidth of each stage, input R and C
* ============================================================================
* With no photodiode or pad on the pins, a current into INP passes L_int
* unchanged and enters INA itself, so the ladder takes no part. INN is left
* open in the same way to keep the two sides alike.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
itest     0     inp dc 0 ac 1

xloadp    outp  vterm 0                                         output_load
xloadn    outn  vterm 0                                         output_load
xibias    ibias 0                                               ibias_source
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.ac dec 40 1e6 30e9

.control
save outp outn xdut.ina xdut.cga xdut.cgb xdut.midp xdut.midn xdut.gain_p xdut.gain_n
run

* -3 dB corner of each node against its own 100 MHz level
let cg_db   = db(v(xdut.cga) - v(xdut.cgb))
let mid_db  = db(v(xdut.midp) - v(xdut.midn))
let gain_db = db(v(xdut.gain_p) - v(xdut.gain_n))
let out_db  = db(v(outp) - v(outn))
meas ac cg100   find cg_db   at=100e6
meas ac mid100  find mid_db  at=100e6
meas ac gain100 find gain_db at=100e6
meas ac out100  find out_db  at=100e6
let cg_edge   = cg100 - 3
let gain_edge = gain100 - 3
let out_edge  = out100 - 3
meas ac cg_f3   when cg_db=cg_edge     fall=last
meas ac gain_f3 when gain_db=gain_edge fall=last
meas ac out_f3  when out_db=out_edge   fall=last

* input admittance, resistance at 100 MHz and capacitance at 1 GHz
let y_in   = 1 / v(xdut.ina)
let g_in   = real(y_in)
let b_in   = imag(y_in)
let zin_re = real(v(xdut.ina))
let zin_im = imag(v(xdut.ina))
meas ac g100   find g_in   at=100e6
meas ac b1g    find b_in   at=1e9
meas ac zre4g  find zin_re at=4e9
meas ac zim4g  find zin_im at=4e9

* Each stage's gain at 100 MHz. The common-gate figure is its
* transimpedance, so the stages add up to amp_zt_dbohm.
let first_pair_db  = mid100 - cg100
let second_pair_db = gain100 - mid100
let pairs_db       = gain100 - cg100
let buffer_db      = out100 - gain100

let cg_bw_ghz      = cg_f3 / 1e9
let gain_bw_ghz    = gain_f3 / 1e9
let amp_bw_ghz     = out_f3 / 1e9
let rin_ohm        = 1 / g100
let cin_pf         = 1e12 * b1g / (2 * pi * 1e9)
echo "cg_bw_ghz = $&cg_bw_ghz"
echo "gain_bw_ghz = $&gain_bw_ghz"
echo "amp_bw_ghz = $&amp_bw_ghz"
echo "amp_zt_dbohm = $&out100"
echo "cg_zt_dbohm = $&cg100"
echo "first_pair_db = $&first_pair_db"
echo "second_pair_db = $&second_pair_db"
echo "pairs_db = $&pairs_db"
echo "buffer_db = $&buffer_db"
echo "rin_ohm = $&rin_ohm"
echo "cin_pf = $&cin_pf"
echo "zin_re_4g_ohm = $&zre4g"
echo "zin_im_4g_ohm = $&zim4g"
.endc
.end
