guidewave pd: supply current in power-down with light on
* ============================================================================
* pd.sp    Power-down current from VDD and VTERM
* ============================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 100u

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32 pdlevel=1 bypasslevel=1
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

.tran 1n 1u

.control
save vdd#branch vterm#branch xdut.ina xdut.inb ibias
run
meas tran idd   avg i(vdd)   from=800n to=1u
meas tran iterm avg i(vterm) from=800n to=1u
meas tran ina   max v(xdut.ina) from=800n to=1u
let total = (abs(idd) + abs(iterm)) * 1e6
echo "idd_ua = $&total"
echo "in_max_v = $&ina"
.endc
.end
