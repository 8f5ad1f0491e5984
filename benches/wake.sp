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

* PD released at 20 ns, CLK at 100 MHz, both through 50 ohm. The operating
* point is already the power-down state, so a longer wait adds nothing. READY
* comes 0.77 us after release, and the run ends 0.6 us later, which leaves
* the measurement's 100 ns window starting 500 ns after READY.
vpd       pds   0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd       pds   pd 50
vclk      clks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clks  clk 50

* A 0.5 ns cap is enough for the 100 MHz clock and the trim steps. The
* sequencer's output delay is longer than the cap, so d_cosim never has to
* cut back a step that Icarus has already passed.
.tran 0.1n 1.45u 0 0.5n

.control
save outp outn vterm ready xdut.xafe.strobe xdut.xafe.compq
+ xdut.xafe.d0 xdut.xafe.d1 xdut.xafe.d2 xdut.xafe.d3 xdut.xafe.d4 xdut.xafe.d5
run

* Output common mode below VTERM, settled, for the comparator's offset bench
let drop = v(vterm) - (v(outp) + v(outn)) / 2
meas tran out_cm_drop_v avg drop from=1.35u to=1.45u
wrdata wake_wave.txt v(outp) v(outn) v(ready) v(xdut.xafe.strobe)
wrdata wake_code.txt v(xdut.xafe.compq) v(xdut.xafe.d0) v(xdut.xafe.d1)
+ v(xdut.xafe.d2) v(xdut.xafe.d3) v(xdut.xafe.d4) v(xdut.xafe.d5)
.endc
.end
