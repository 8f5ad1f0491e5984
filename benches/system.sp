guidewave system: wake, calibrate, then receive PRBS7 at 10 Gb/s
* ============================================================================
* system.sp    Whole sequence from power-down to data, typical corner
* ============================================================================
* PD is released at 20 ns. Dark until ready (about 780 ns), then the
* pattern's mean (50 uA) for 2 us so that the loop, now with its full
* filter, takes the mean photocurrent before the pattern starts. Bits are
* judged by the sign of OUTP - OUTN.
*
* The full filter settles with the loop's closed-loop time constant, about
* 0.6 us at ss_hot with wcs passives and the 2 to 22 sink mirror, so 1 us of
* mean light would leave a fifth of the light's step there. 2 us is three
* and a half time constants at the slowest corner. light_drift_mv is the
* change of the mean output over the last 500 ns before the pattern, against
* the light's first step (light_step_mv). t_start is also the eye
* measurement's --start.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/guidewave.spice
.include $ROOT/benches/prbs7.spice

.param t_light = 0.82u
.param t_start = 2.82u

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
imean     0     a pwl(0 0 {t_light} 0 {t_light + 1n} 50u {t_start} 50u {t_start + 20p} 0)
xpattern  a     0                                               prbs7 t_start={t_start}

xboard    a inp inn outp outn ibias vterm 0                     board
xdut      inp inn outp outn ibias clk pd ready vdd 0            guidewave
cready    ready 0 20f

vpd       pds   0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd       pds   pd 50
vclk      clks  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clks  clk 50

.tran 0.1n {t_start + 38.2n} 0 0.5n

.control
save outp outn ready vdd
run
let ready_level = v(ready) / v(vdd)
meas tran ready_at when ready_level=0.5 rise=1
let ready_ns = ready_at * 1e9
echo "ready_ns = $&ready_ns"

* Mean light's step and the drift left when the pattern starts. The
* control section does not expand parameters, so the times of t_light and
* t_start are written out.
let diff = v(outp) - v(outn)
meas tran dark avg diff from=0.79u to=0.82u
meas tran lit avg diff from=0.83u to=0.84u
meas tran early avg diff from=2.22u to=2.32u
meas tran late avg diff from=2.72u to=2.82u
let light_step = abs(lit - dark) * 1e3
let light_drift = abs(late - early) * 1e3
echo "light_step_mv = $&light_step"
echo "light_drift_mv = $&light_drift"
wrdata eye_wave.txt v(outp) v(outn)
.endc
.end
