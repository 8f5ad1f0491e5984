Sequencer smoke: trim search through d_cosim against an analog stand-in
* ============================================================================
* seq_smoke.sp    Trim search of the RTL against a linear stand-in
* ============================================================================

.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/comparator.spice

* The stand-in gives offset - (code - 32) x 0.8 mV. With +10 mV the search
* must end at code 44, which leaves +0.4 mV (code 45 would leave -0.4 mV).
.param offset = 10m
.param lsb    = 0.8m
.param vcm    = {vterm - 0.23}
.param t_release = 100n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VSS    vss    0  0

* ----------------------------------------------------------------------------
* Clock and power-down through 50 ohm
* ----------------------------------------------------------------------------
VCLK   clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
RCLK   clk_src clk_pad 50
VPD    pd_src  0 pulse({vdd} 0 {t_release} 50p 50p 10u 20u)
RPD    pd_src  pd_pad  50

XICLK  clk_in  clk_pad  vdd vss sg13g2_buf_1
XIPD   pd_in   pd_pad   vdd vss sg13g2_buf_1
XICMP  comp_in q        vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
XSEQ   clk_in pd_in comp_in c0 c1 c2 c3 c4 c5 byp_raw stb_raw rdy_raw sequencer

* ----------------------------------------------------------------------------
* Kit cells between the bridges and the analog side
* ----------------------------------------------------------------------------
XOC0   d0     c0      vdd vss sg13g2_buf_1
XOC1   d1     c1      vdd vss sg13g2_buf_1
XOC2   d2     c2      vdd vss sg13g2_buf_1
XOC3   d3     c3      vdd vss sg13g2_buf_1
XOC4   d4     c4      vdd vss sg13g2_buf_1
XOC5   d5     c5      vdd vss sg13g2_buf_1
XOBYP  byp    byp_raw vdd vss sg13g2_buf_1
XOSTB  stb    stb_raw vdd vss sg13g2_buf_4
XORDY  rdy    rdy_raw vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Stand-in for the front end and trim DAC
* ----------------------------------------------------------------------------
* STAND-IN, not a product block: a linear source in place of the whole
* analog path, read from the code bits after the kit cells.
BCODE  code   0  v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd}
BOUTP  outp   0  v = {vcm} + 0.5 * ({offset} - (v(code) - 32) * {lsb})
BOUTN  outn   0  v = {vcm} - 0.5 * ({offset} - (v(code) - 32) * {lsb})

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
XCMP   outp outn stb q qb vdd vss comparator
XLQB   qb_load qb vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.tran 100p 1.1u

.control
run

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
meas tran t_release when v(pd_pad)=half fall=1
meas tran t_ready  when v(rdy)=half rise=1
meas tran t_bypass when v(byp)=half fall=1
meas tran code_end find v(code) at=1.09u
let diff = v(outp) - v(outn)
meas tran diff_end find diff at=1.09u
meas tran code_pd  find v(code) at=90n
meas tran byp_pd   find v(byp) at=90n

let ready_ns = (t_ready - t_release) * 1e9
let bypass_lead_ns = (t_ready - t_bypass) * 1e9
let final_code = floor(code_end + 0.5)
let residual_mv = diff_end * 1e3
let code_ok = (final_code eq 44)
let pd_ok = (floor(code_pd + 0.5) eq 32) & (byp_pd gt half)

echo "final_code = $&final_code"
echo "code_ok = $&code_ok"
echo "ready_ns = $&ready_ns"
echo "bypass_lead_ns = $&bypass_lead_ns"
echo "residual_mv = $&residual_mv"
echo "pd_values_ok = $&pd_ok"
.endc

.end
