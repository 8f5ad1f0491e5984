guidewave bias: settled operating point of the whole front end
* ============================================================================
* bias.sp    Headroom of the input stage and tails, settled
* ============================================================================
* The filter resistors are bypassed so that the loop settles within the run.
* They carry no DC current, so the operating point is that of the full filter.
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/afe.spice

vdd       vdd   0 {vdd}
vterm     vterm 0 {vterm}
iphoto    0     a dc 0

xboard    a inp inn outp outn ibias vterm 0                     board
xcontrol  pd clk c0 c1 c2 c3 c4 c5 byp stb 0                    static_controls code=32 bypasslevel=1
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
cready    ready 0 20f

* The tails are inner nets of the core, spelt xgain.tail1 in the schematic and
* xgain_tail1 in the extracted netlist, which sets core_wires = 0
vnetlist  netlist 0 dc {core_wires}

.tran 0.5n 400n

.control
let schematic = @vnetlist[dc]
save xdut.cga xdut.cgb xdut.ina xdut.inb outp outn vdd#branch vterm#branch
+    xdut.xbuffer.tail
if schematic > 0.5
  save xdut.xcore.xgain.tail1 xdut.xcore.xgain.tail2
else
  save xdut.xcore.xgain_tail1 xdut.xcore.xgain_tail2
end
run
meas tran cga  avg v(xdut.cga) from=350n to=400n
meas tran cgb  avg v(xdut.cgb) from=350n to=400n
meas tran ina  avg v(xdut.ina) from=350n to=400n
meas tran outcm avg v(outp) from=350n to=400n
meas tran idd  avg i(vdd)   from=350n to=400n
meas tran iterm avg i(vterm) from=350n to=400n
if schematic > 0.5
  meas tran tail1 avg v(xdut.xcore.xgain.tail1) from=350n to=400n
  meas tran tail2 avg v(xdut.xcore.xgain.tail2) from=350n to=400n
else
  meas tran tail1 avg v(xdut.xcore.xgain_tail1) from=350n to=400n
  meas tran tail2 avg v(xdut.xcore.xgain_tail2) from=350n to=400n
end
meas tran tailb avg v(xdut.xbuffer.tail) from=350n to=400n
let low = min(cga, cgb)
let tail_low = min(min(tail1, tail2), tailb)
let idd_ma = -idd * 1000
let iterm_ma = -iterm * 1000
echo "cg_out_min_v = $&low"
echo "tail_min_v = $&tail_low"
echo "in_v = $&ina"
echo "out_cm_v = $&outcm"
echo "idd_ma = $&idd_ma"
echo "iterm_ma = $&iterm_ma"
.endc
.end
