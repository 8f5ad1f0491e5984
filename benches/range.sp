guidewave range: mean photocurrent that the offset loop removes
* ============================================================================
* range.sp    Offset loop range on the whole front end, DC sweep
* ============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

.param closed = 1
.param hold_p = 0
.param hold_n = 0

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n gatep gaten
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

* The sensing gates follow the filter outputs, or hold their dark levels
* for the open-loop sweep that gives the transimpedance. The gates draw no
* DC current.
egatep    gatep 0 vol = {closed} * v(flt_p) + {(1 - closed) * hold_p}
egaten    gaten 0 vol = {closed} * v(flt_n) + {(1 - closed) * hold_n}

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

.dc iphoto 0 6m 10u

.control
* ----------------------------------------------------------------------------
* Open loop, gates held at their dark levels
* ----------------------------------------------------------------------------
op
let dark_gate_p = v(gatep)
let dark_gate_n = v(gaten)
alterparam closed = 0
alterparam hold_p = $&dark_gate_p
alterparam hold_n = $&dark_gate_n
reset
dc iphoto 0 20u 10u
let open_diff = v(outp) - v(outn)
let zt_open = (open_diff[2] - open_diff[0]) / 20u
set zt_ohm = "$&zt_open"
destroy all

* ----------------------------------------------------------------------------
* Closed loop
* ----------------------------------------------------------------------------
alterparam closed = 1
reset
save outp outn xdut.ina xdut.inb @n.xcopya.nsg13_lv_nmos[vdss] @n.xcopyb.nsg13_lv_nmos[vdss]
dc iphoto 0 6m 10u
let vdiff = v(outp) - v(outn)
let margin_a = v(xdut.ina) - @n.xcopya.nsg13_lv_nmos[vdss]
let margin_b = v(xdut.inb) - @n.xcopyb.nsg13_lv_nmos[vdss]
let slope = deriv(vdiff)
wrdata range_sweep.txt vdiff margin_a margin_b slope

* The range is the last current of the sweep at which every sink still has
* VDS above its VDSAT and the slope stays under 2 Zt / (1 + T_min), T_min
* being the lowest DC loop gain that the offset budget allows (17). A
* slope above that shows a loop that no longer holds the input, such as one
* side's sinks run out of current. A limit already in the dark gives 0, and
* so does a sweep that ends without a limit, because the range is then
* unknown.
let zt = $zt_ohm
let slope_limit = 2 * zt / (1 + 17)
let step = 10u
let index = 1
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
    if slope[index] gt slope_limit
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
  echo "range.sp: no limit within the sweep"
end
if margin_a[0] le 0
  let range = 0
end
if margin_b[0] le 0
  let range = 0
end
if slope[1] gt slope_limit
  let range = 0
end

* Dark headroom, slopes and the settled shift at 50 uA of mean light
let range_ua = range * 1e6
let margin_dark_mv = 1e3 * margin_a[0]
if margin_b[0] lt margin_a[0]
  let margin_dark_mv = 1e3 * margin_b[0]
end
let input_a = v(xdut.ina)
let input_dark_v = input_a[0]
let slope_dark_ohm = slope[1]
let slope_limit_ohm = slope_limit
let loop_gain_dark = zt / slope[1] - 1
let shift_50ua_mv = 1e3 * abs(vdiff[5] - vdiff[0])
echo "range_ua = $&range_ua"
echo "limit_found = $&found"
echo "margin_dark_mv = $&margin_dark_mv"
echo "input_dark_v = $&input_dark_v"
echo "zt_open_ohm = $&zt"
echo "slope_dark_ohm = $&slope_dark_ohm"
echo "slope_limit_ohm = $&slope_limit_ohm"
echo "loop_gain_dark = $&loop_gain_dark"
echo "shift_50ua_mv = $&shift_50ua_mv"
.endc
.end
