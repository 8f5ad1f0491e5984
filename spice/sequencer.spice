* ============================================================================
* sequencer.spice    Wake-up sequencer RTL run in Icarus through d_cosim
* ============================================================================
* The outputs are ideal bridge sources. Every one must drive a kit standard
* cell, never an analog block directly. Decks include this file by path and
* must not list it as a cell, because signoff leaves $ROOT unexpanded there.

.subckt sequencer clk pd comp code0 code1 code2 code3 code4 code5 bypass strobe ready

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
* One threshold at mid-supply, so a slow edge never reaches Icarus as X
ACLK   [clk pd comp] [dclk dpd dcomp] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------------
* Port order follows the module: inputs clk pd comp, outputs code[5:0] MSB
* first, then bypass, strobe and ready. Build the image with
* iverilog -g2012 -o build/gw_sequencer.vvp rtl/gw_sequencer.sv
*
* The 1 ns output delay must stay longer than the largest time step of any
* deck (0.5 ns). An output that Icarus makes inside a step is then posted
* at its own time plus the delay, after the step. With a shorter delay
* d_cosim cuts the step back to the output, a rejected retry can land before
* Icarus's time, and the run stops on a time reversal.
ASEQ   [dclk dpd dcomp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dbypass dstrobe dready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/gw_sequencer.vvp"] delay=1n

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
AOUT   [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dbypass dstrobe dready]
+      [code0 code1 code2 code3 code4 code5 bypass strobe ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+      t_rise=10p t_fall=10p

.ends sequencer
