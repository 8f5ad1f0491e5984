guidewave range: mean photocurrent that the offset loop removes
* ============================================================================
* range.sp    Offset loop range on the whole front end, DC sweep
* ============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.dc iphoto 0 1.2m 10u

.control
save outp outn
run
let vdiff = v(outp) - v(outn)
wrdata range_sweep.txt vdiff

* The closed loop holds the slope near Zt / (1 + T). The range ends where it
* doubles, because a sink has then left saturation. A range that reaches
* the sweep's end is printed as the end, 400 uA.
let slope = deriv(vdiff)
let slope_dark = slope[1]
let step = 10u
let index = 1
let range = (length(slope) - 1) * step
let found = 0
while index lt length(slope)
  if found eq 0
    if slope[index] gt 2 * slope_dark
      let range = (index - 1) * step
      let found = 1
    end
  end
  let index = index + 1
end
let range_ua = range * 1e6
let slope_dark_ohm = slope_dark
echo "range_ua = $&range_ua"
echo "slope_dark_ohm = $&slope_dark_ohm"
.endc
.end
