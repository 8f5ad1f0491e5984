guidewave first strobe: offset before trim, dark input
* ============================================================================
* first_strobe.sp    Wake bench cut short after the first strobe
* ============================================================================
* The wake bench's set-up, stopped about 50 ns after the first strobe. The offset
* before trim is the differential output where the strobe first rises
* through mid-supply, as the wake bench takes it, and keeps its sign.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/guidewave.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xdut      inp inn outp outn ibias clk pd ready vdd 0            guidewave
cready    ready 0 20f

vpd       pds   0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd       pds   pd 50
vclk      clks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clks  clk 50

* The first strobe rises at 257 ns (tt, every sample)
.tran 0.1n 310n 0 0.5n

.control
save outp outn vdd xdut.xafe.strobe
run
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
let diff = v(outp) - v(outn)
meas tran t_strobe when v(xdut.xafe.strobe)=half rise=1
meas tran before find diff when v(xdut.xafe.strobe)=half rise=1
let before_mv = before * 1e3
let strobe_ns = t_strobe * 1e9
echo "offset_before_mv = $&before_mv"
echo "strobe_ns = $&strobe_ns"
.endc
.end
