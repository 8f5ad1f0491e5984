guidewave supply: output per volt of VDD and of VTERM
* ============================================================================
* supply.sp    Supply rejection of the whole front end
* ============================================================================
* The tails sit in triode at ss_cold, so the gain and the output common
* mode follow VDD. On the nominal circuit only the extracted core's
* asymmetry turns a supply ripple into a differential output, so the
* mismatch samples give the figure that a part shows.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 dc {vdd} ac 1
vterm     vterm 0 dc {vterm} ac 0
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.control
save outp outn

* VDD alone
ac dec 20 1e6 5e9
let dm_vdd = db(v(outp) - v(outn))
let cm_vdd = db((v(outp) + v(outn)) / 2)
meas ac vdd_dm_1m_db   find dm_vdd at=1e6
meas ac vdd_dm_100m_db find dm_vdd at=100e6
meas ac vdd_dm_max_db  max  dm_vdd from=1e6 to=5e9
meas ac vdd_cm_1m_db   find cm_vdd at=1e6
meas ac vdd_cm_max_db  max  cm_vdd from=1e6 to=5e9
wrdata supply_vdd.txt dm_vdd cm_vdd

* VTERM alone, in a plot of its own
alter vdd acmag = 0
alter vterm acmag = 1
ac dec 20 1e6 5e9
let dm_vterm = db(v(outp) - v(outn))
let cm_vterm = db((v(outp) + v(outn)) / 2)
meas ac vterm_dm_1m_db   find dm_vterm at=1e6
meas ac vterm_dm_100m_db find dm_vterm at=100e6
meas ac vterm_dm_max_db  max  dm_vterm from=1e6 to=5e9
meas ac vterm_cm_1m_db   find cm_vterm at=1e6
meas ac vterm_cm_max_db  max  cm_vterm from=1e6 to=5e9
wrdata supply_vterm.txt dm_vterm cm_vterm
.endc
.end
