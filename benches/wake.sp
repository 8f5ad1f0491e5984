guidewave wake: power-down release to a settled, trimmed output
* ============================================================================
* wake.sp    Wake-up, offset before and after trim, dark input
* ============================================================================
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

* PD released at 100 ns, CLK at 100 MHz, both through 50 ohm
vpd       pds   0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
rpd       pds   pd 50
vclk      clks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clks  clk 50

.tran 0.1n 1.6u

.control
save outp outn ready xdut.xafe.strobe
run
wrdata wake_wave.txt v(outp) v(outn) v(ready) v(xdut.xafe.strobe)
.endc
.end
