Comparator: 1 mV decisions of both signs, decision time and idle current
* ============================================================================
* comparator.sp    Comparator decision time, sense and idle current
* ============================================================================

.include $ROOT/spice/comparator.spice

.param vcm = {vterm - 0.23}
.param vdiff = 1m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDC   vddc   0  {vdd}
VSS    vss    0  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The sign changes 25 ns before each strobe, so the 0.8 ns input filter has
* long settled. Negative, positive, negative: both q edges are timed.
VCM    cm     0  {vcm}
EDIFF  dm     0  sign 0 {vdiff/2}
VSIGN  sign   0  pwl(0 -1  34.9n -1  35n 1  74.9n 1  75n -1)
EP     inp    cm dm 0  1
EN     inn    cm dm 0 -1

* ----------------------------------------------------------------------------
* Strobe through kit cells
* ----------------------------------------------------------------------------
VSTB   stb_src 0 pulse(0 {vdd} 20n 50p 50p 9.95n 40n)
RSTB   stb_src stb_in 50
XB1    stb_buf stb_in  vdd vss sg13g2_buf_1
XB2    clk     stb_buf vdd vss sg13g2_buf_4

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
XDUT   inp inn clk q qb vddc vss comparator
XLQ    q_load  q  vdd vss sg13g2_buf_1
XLQB   qb_load qb vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.tran 10p 130n

.control
run

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
meas tran t_clk_pos when v(clk)=half rise=2
meas tran t_q_pos   when v(q)=half   rise=1 from=60n
meas tran t_clk_neg when v(clk)=half rise=3
meas tran t_q_neg   when v(q)=half   fall=1 from=100n
meas tran q_first   find v(q) at=50n
meas tran q_second  find v(q) at=90n
meas tran q_third   find v(q) at=125n

* Idle current with clk low, and with clk high after the latch has decided
meas tran i_low  avg i(VDDC) from=45n to=55n
meas tran i_high avg i(VDDC) from=25n to=29n

let decision_pos = (t_q_pos - t_clk_pos) * 1e9
let decision_neg = (t_q_neg - t_clk_neg) * 1e9
let decision = decision_pos
if decision_neg gt decision_pos
  let decision = decision_neg
end
let correct = (q_first lt half) & (q_second gt half) & (q_third lt half)
let idd_low = abs(i_low) * 1e6
let idd_high = abs(i_high) * 1e6
let idd = idd_low
if idd_high gt idd_low
  let idd = idd_high
end

echo "decision_pos_ns = $&decision_pos"
echo "decision_neg_ns = $&decision_neg"
echo "decision_ns = $&decision"
echo "q_correct = $&correct"
echo "idd_static_ua = $&idd"
.endc

.end
