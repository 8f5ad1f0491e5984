guidewave noise: input-referred noise from .noise
* ============================================================================
* noise.sp    Output noise over the 100 MHz transimpedance
* ============================================================================
* ngspice devices are silent in transient, so every noise figure here is an
* estimate from .noise. out_rms_mv is the differential output noise within
* the comparator's input filter (52 MHz, one pole, noise bandwidth 82 MHz),
* the part that the trim decisions sample.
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

.control
ac dec 20 1e6 10e9
let zt = mag(v(outp) - v(outn))
wrdata zt_ac.txt zt
noise v(outp, outn) iphoto dec 20 1e6 10e9
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
