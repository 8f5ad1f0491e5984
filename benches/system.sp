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
* 0.7 us at ss_cold and ss_hot (loop bench, low corner 0.22 MHz), so 2 us
* of mean light still leaves about 6 % of the light's step at the slow
* corners when the pattern starts. light_drift_mv is the change of the
* mean output over the last 500 ns before the pattern, against the light's
* first step (light_step_mv). t_start is also the eye
* measurement's --start. lit_shift_mv is the settled output with the light
* on less the dark mean before it. The dark window sits 50 to 80 ns after
* the search centring unit moves as bypass falls, so up to half an LSB of
* that move is still in it at the slow corners.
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

* The pattern window is stepped as the eye bench is, 5 ps at most: this
* source's corners put a breakpoint every 5 ps from t_start on, while the
* 0.5 ns cap serves the wake, trim and light before it.
vstep     step  0 pulse(0 1 {t_start} 5p 5p 0 10p)
rstep     step  0 1k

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

* Settled output with the light on. At the slow corners the full filter's
* closed-loop time constant is about 0.7 us, so 2 us of light still leaves
* a few percent of its 40 mV step. The light's response is taken as one
* exponential through three equally spaced windows and followed to its
* end. A response that does not decay that way prints a failing shift.
meas tran first avg diff from=2.02u to=2.12u
meas tran second avg diff from=2.37u to=2.47u
meas tran third avg diff from=2.72u to=2.82u
let change_one = second - first
let change_two = third - second
let lit_settled = third
let decay = 0
if abs(change_one) > 10e-6
  let decay = change_two / change_one
  let lit_settled = third + change_two * decay / (1 - decay)
end
let lit_settled_mv = lit_settled * 1e3
let dark_mv = dark * 1e3
let lit_shift = abs(lit_settled - dark) * 1e3
if decay < 0
  let lit_shift = 1e3
end
if decay > 0.95
  let lit_shift = 1e3
end
echo "light_decay = $&decay"
echo "dark_mv = $&dark_mv"
echo "lit_settled_mv = $&lit_settled_mv"
echo "lit_shift_mv = $&lit_shift"
wrdata eye_wave.txt v(outp) v(outn)
.endc
.end
