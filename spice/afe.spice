* ============================================================================
* afe.spice    Analog top of the guidewave front end
* ============================================================================
* Sequencer-side nets (seq_*) meet kit standard cells only, so that no
* co-simulation bridge drives an analog block directly. fltp/fltn and
* gatep/gaten are tied together in the macro; the loop bench breaks them.

.subckt afe inp inn outp outn ibias pd_pin clk_pin ready_pin
+ fltp fltn gatep gaten
+ seq_clk seq_pd seq_comp seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5
+ seq_bypass seq_strobe seq_ready vdd vss

* ----------------------------------------------------------------------------
* Digital interface
* ----------------------------------------------------------------------------
xpdbuf    pd        pd_pin     vdd vss sg13g2_buf_4
xpdinv    pdb       pd         vdd vss sg13g2_inv_4
xpdseq    seq_pd    pd_pin     vdd vss sg13g2_buf_1
xclkbuf   seq_clk   clk_pin    vdd vss sg13g2_buf_2

xcode0    c0        seq_code0  vdd vss sg13g2_buf_1
xcode1    c1        seq_code1  vdd vss sg13g2_buf_1
xcode2    c2        seq_code2  vdd vss sg13g2_buf_1
xcode3    c3        seq_code3  vdd vss sg13g2_buf_1
xcode4    c4        seq_code4  vdd vss sg13g2_buf_1
xcode5    c5        seq_code5  vdd vss sg13g2_buf_1
xcodeb0   c0b       c0         vdd vss sg13g2_inv_1
xcodeb1   c1b       c1         vdd vss sg13g2_inv_1
xcodeb2   c2b       c2         vdd vss sg13g2_inv_1
xcodeb3   c3b       c3         vdd vss sg13g2_inv_1
xcodeb4   c4b       c4         vdd vss sg13g2_inv_1
xcodeb5   c5b       c5         vdd vss sg13g2_inv_1

* Make-before-break steering gates. Each NAND pair lets a switch gate fall
* only once the other gate is high, so a DAC unit is never left open.
xmbba0    d0        c0b  d0b   vdd vss sg13g2_nand2_1
xmbbb0    d0b       c0   d0    vdd vss sg13g2_nand2_1
xmbba1    d1        c1b  d1b   vdd vss sg13g2_nand2_1
xmbbb1    d1b       c1   d1    vdd vss sg13g2_nand2_1
xmbba2    d2        c2b  d2b   vdd vss sg13g2_nand2_1
xmbbb2    d2b       c2   d2    vdd vss sg13g2_nand2_1
xmbba3    d3        c3b  d3b   vdd vss sg13g2_nand2_1
xmbbb3    d3b       c3   d3    vdd vss sg13g2_nand2_1
xmbba4    d4        c4b  d4b   vdd vss sg13g2_nand2_1
xmbbb4    d4b       c4   d4    vdd vss sg13g2_nand2_1
xmbba5    d5        c5b  d5b   vdd vss sg13g2_nand2_1
xmbbb5    d5b       c5   d5    vdd vss sg13g2_nand2_1

xbypbuf   byp       seq_bypass vdd vss sg13g2_buf_2
xbypinv   bypb      byp        vdd vss sg13g2_inv_2
xstrobe   strobe    seq_strobe vdd vss sg13g2_buf_2
xcompbuf  seq_comp  compq      vdd vss sg13g2_buf_1
xready    ready_pin seq_ready  vdd vss sg13g2_buf_4

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias     ibias pd pdb vcg vbn vt1 vt2 vtb vt1 vt2 vtb
+         cga cgb midp midn gain_p gain_n vdd vss               bias

* ----------------------------------------------------------------------------
* Input ladder and signal path
* ----------------------------------------------------------------------------
xlinta    inp  ina  coil
xlintb    inn  inb  coil
xcore     ina inb cga cgb gain_p gain_n midp midn vcg vbn vt1 vt2 pd vdd vss
+         core
xbuffer   gain_p gain_n outp outn vtb vss                       out_buffer

* ----------------------------------------------------------------------------
* Offset loop, trim and comparator
* ----------------------------------------------------------------------------
xloop     outp outn fltp fltn gatep gaten ina inb dioa diob sena senb byp bypb vbn vdd vss
+         offset_loop
xdac      sena senb d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vbn vss trim_dac
xcomp     outp outn strobe compq compqb vdd vss                 comparator

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* The core's own wiring, from its extraction, counts only where core_wires = 1.
* spice/core.spice sets it to 1 and the merged extracted netlist to 0, because
* the extraction already holds that wiring. The ina to cga estimate stays a
* coupling capacitor, for the reason given at C_int in spice/core.spice.
cw_ina    ina    vss    {58f*core_wires}
cw_inb    inb    vss    {58f*core_wires}
cw_incga  ina    cga    {67f*core_wires}
cw_incgb  inb    cgb    {67f*core_wires}
cw_cga    cga    vss    {40f*core_wires}
cw_cgb    cgb    vss    {40f*core_wires}
cw_midp   midp   vss    {40f*core_wires}
cw_midn   midn   vss    {40f*core_wires}
cw_gp     gain_p vss    {10f + 27f*core_wires}
cw_gn     gain_n vss    {10f + 27f*core_wires}
cw_vcg    vcg    vss    {50f + 110f*core_wires}
cw_vbn    vbn    vss    {100f + 75f*core_wires}
cw_vt1    vt1    vss    {30f + 50f*core_wires}
cw_vt2    vt2    vss    {30f + 40f*core_wires}

* Outside the core
cw_outp   outp   vss    30f
cw_outn   outn   vss    30f
cw_vtb    vtb    vss    30f
cw_dioa   dioa   vss    10f
cw_diob   diob   vss    10f
cw_sena   sena   vss    10f
cw_senb   senb   vss    10f
.ends afe
