* ============================================================================
* guidewave.spice    Hard macro: analog top and wake-up sequencer
* ============================================================================
.subckt guidewave inp inn outp outn ibias clk pd ready vdd vss

xafe      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp code0 code1 code2 code3 code4 code5
+         seq_bypass seq_strobe seq_ready vdd vss                afe

xseq      seq_clk seq_pd seq_comp code0 code1 code2 code3 code4 code5
+         seq_bypass seq_strobe seq_ready                        sequencer
.ends guidewave
