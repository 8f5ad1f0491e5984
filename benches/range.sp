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

* ----------------------------------------------------------------------------
* Sink copies
* ----------------------------------------------------------------------------
* One sink unit a side, gate on the loop's mirror node and drain held at
* the input node, so that its VDSAT can be read by name. signoff renumbers
* extracted devices, so a probe into the macro's own sinks is not used.
* The copies' gates draw no DC current, and their drains hang on the
* bench's own sources.
xcopya    copya  xdut.xloop.mira  0  0  sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
xcopyb    copyb  xdut.xloop.mirb  0  0  sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u
ecopya    copya  0  xdut.ina  0  1
ecopyb    copyb  0  xdut.inb  0  1

.dc iphoto 0 800u 10u

.control
save outp outn xdut.ina xdut.inb @n.xcopya.nsg13_lv_nmos[vdss] @n.xcopyb.nsg13_lv_nmos[vdss]
run
let vdiff = v(outp) - v(outn)
let margin_a = v(xdut.ina) - @n.xcopya.nsg13_lv_nmos[vdss]
let margin_b = v(xdut.inb) - @n.xcopyb.nsg13_lv_nmos[vdss]
wrdata range_sweep.txt vdiff margin_a margin_b

* The range is the last current of the sweep at which every sink still has
* VDS above its VDSAT. Sinks already in triode in the dark give 0, and so
* does a sweep that ends with every sink saturated, because its limit is
* then unknown.
let step = 10u
let index = 0
let range = 0
let found = 0
while index lt length(vdiff)
  if found eq 0
    if margin_a[index] le 0
      let found = 1
    end
    if margin_b[index] le 0
      let found = 1
    end
    if found eq 0
      let range = index * step
    end
  end
  let index = index + 1
end
if found eq 0
  let range = 0
  echo "range.sp: every sink saturated to the end of the sweep, no limit found"
end
if margin_a[0] le 0
  let range = 0
end
if margin_b[0] le 0
  let range = 0
end

* Dark headroom, dark slope and the settled shift at 50 uA of mean light
let range_ua = range * 1e6
let margin_dark_mv = 1e3 * margin_a[0]
if margin_b[0] lt margin_a[0]
  let margin_dark_mv = 1e3 * margin_b[0]
end
let slope = deriv(vdiff)
let slope_dark_ohm = slope[1]
let shift_50ua_mv = 1e3 * (vdiff[5] - vdiff[0])
echo "range_ua = $&range_ua"
echo "limit_found = $&found"
echo "margin_dark_mv = $&margin_dark_mv"
echo "slope_dark_ohm = $&slope_dark_ohm"
echo "shift_50ua_mv = $&shift_50ua_mv"
.endc
.end
