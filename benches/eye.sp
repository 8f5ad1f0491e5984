guidewave eye: PRBS7 at 10 Gb/s with the loop settled at the mean
* ============================================================================
* eye.sp    Eye opening, bit errors and power, 100 uA peak-to-peak
* ============================================================================
* The pattern starts at 5 ns (t_start, also the measurement's --start).
* The operating point is solved with the pattern's mean (50 uA) on the
* photodiode and the full filter in, so the loop starts settled at the mean.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice
.include $ROOT/benches/prbs7.spice

.param t_start = 5n

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
imean     0     a pwl(0 50u {t_start} 50u {t_start + 20p} 0)
xpattern  a     0                                               prbs7 t_start={t_start}

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.tran 2p {t_start + 38.2n} 0 5p

.control
save outp outn vdd vterm vdd#branch vterm#branch
run
wrdata eye_wave.txt v(outp) v(outn)
let supply = -(v(vdd) * i(vdd) + v(vterm) * i(vterm))
meas tran pavg avg supply from=5n to=43.1n
let power = pavg * 1000
echo "power_mw = $&power"
.endc
.end
