Comparator offset and memory by bisection at the sequencer's strobe spacing
* ============================================================================
* comparator_offset.sp    Comparator threshold after a high and a low decision
* ============================================================================
* Strobes come 80 ns apart as in the search. The first strobe decides a
* 20 mV input of either sign, the second a test input that a seven-step
* bisection moves to the threshold. The offset is the mean of the two
* thresholds and the memory their difference. The inputs sit at the
* macro's output common mode, cmdrop below VTERM, which the deck leaves
* undefined so that a run without it fails. make blocks takes each corner's
* drop from the wake bench's out_cm_drop_v and passes it with --at.
.include $ROOT/spice/comparator.spice

.param vpre = 20m
.param vtest = 0

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VSS    vss    0  0
VTERM  vt     0  {vterm}
VCM    vt     cm {cmdrop}
VD     dm     0  pwl(0 {vpre/2} 45n {vpre/2} 45.1n {vtest/2})
EP     inp1   cm dm 0  1
EN     inn1   cm dm 0 -1
RP     inp1   inp 25
RN     inn1   inn 25

* ----------------------------------------------------------------------------
* Strobe through the macro's kit cell, comparator and its load
* ----------------------------------------------------------------------------
VSTB   stb_src 0 pulse(0 {vdd} 5n 50p 50p 9.95n 80n)
RSTB   stb_src stb_in 50
XB1    clk     stb_in vdd vss sg13g2_buf_2
XDUT   inp inn clk q qb vdd vss comparator
XLQ    q_load  q  vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.tran 20p 100n 0 0.2n

.control
save q
foreach prev 0.02 -0.02
  set lo = -0.012
  set hi = 0.012
  repeat 7
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alterparam vpre = $prev
    alterparam vtest = $midv
    reset
    run
    meas tran qend find v(q) at=100n
    if qend gt 0.5
      set hi = "$midv"
    else
      set lo = "$midv"
    end
  end
  let thr = ($lo + $hi) / 2 * 1e3
  if $prev gt 0
    set th_high = "$&thr"
  else
    set th_low = "$&thr"
  end
end

let after_high = $th_high
let after_low = $th_low
let offset = (after_high + after_low) / 2
let memory = after_high - after_low
echo "offset_after_high_mv = $&after_high"
echo "offset_after_low_mv = $&after_low"
echo "offset_mv = $&offset"
echo "memory_mv = $&memory"
.endc
.end
