* ============================================================================
* afe_model.spice    Analog top with the behavioural model in place
* ============================================================================
* Same ports as the analog top. L_int stays SPICE, as on the board side.
* The pins that the model does not use see 1 Mohm, so that no node floats.
* The model card guidewave_fit comes from model/fit.py.

.subckt afe inp inn outp outn ibias pd_pin clk_pin ready_pin
+ fltp fltn gatep gaten
+ seq_clk seq_pd seq_comp seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5
+ seq_bypass seq_strobe seq_ready vdd vss

xlinta    inp  ina  coil
xlintb    inn  inb  coil
nmodel    ina  inb  outp outn guidewave_fit

ropen1    ibias      vss  1e6
ropen2    pd_pin     vss  1e6
ropen3    clk_pin    vss  1e6
ropen4    ready_pin  vss  1e6
ropen5    fltp       vss  1e6
ropen6    fltn       vss  1e6
ropen7    seq_comp   vss  1e6
ropen8    seq_ready  vss  1e6

* Wire estimates of the analog top on the outputs
cw_outp   outp  vss  30f
cw_outn   outn  vss  30f
.ends afe
