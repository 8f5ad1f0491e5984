* ============================================================================
* fixture.spice    Board-side stimulus and loads of every bench
* ============================================================================

.param rs = 2
.param bond_scale = 1

* ----------------------------------------------------------------------------
* Photodiode and bond wire
* ----------------------------------------------------------------------------
* The current source of the photodiode is placed in the deck between vss and
* node a, so that current flows into the macro's pin. The bond is 0.5 nH with
* Q = 10 at 5 GHz. bond_scale shorts it for the coil-gain run.
.subckt photodiode a pin vss
cpd      a      vss   1.5p
rs       a      k     {max(rs, 1e-6)}
lbond    k      m     {0.5n*bond_scale}
rbond    m      pin   {1.57*bond_scale + 1e-6}
cpad     pin    vss   50f
.ends photodiode

* ----------------------------------------------------------------------------
* Output pad, bond and 50 ohm termination
* ----------------------------------------------------------------------------
.subckt output_load out vterm vss
cpad     out    vss   50f
lbond    out    m     0.5n
rbond    m      t     1.57
rterm    t      vterm 50
.ends output_load

* ----------------------------------------------------------------------------
* IBIAS from a PMOS mirror on a supply of its own
* ----------------------------------------------------------------------------
* The mirror limits the pin to the bench supply when the macro opens it.
.subckt ibias_source ibias vss
vsupply  sup    vss   1.2
iref     d      vss   100u
xm1      d      d     sup  sup  sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.8p pd=11.9u ps=23.8u
xm2      ibias  d     sup  sup  sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.8p pd=11.9u ps=23.8u
.ends ibias_source

* ----------------------------------------------------------------------------
* Board around the macro
* ----------------------------------------------------------------------------
* Photodiode on inp (its current node is a), matching dummy on inn, both
* outputs terminated, IBIAS fed from its own mirror.
.subckt board a inp inn outp outn ibias vterm vss
xphoto   a      inp   vss  photodiode
xdummy   dummy  inn   vss  photodiode
xloadp   outp   vterm vss  output_load
xloadn   outn   vterm vss  output_load
xbias    ibias  vss        ibias_source
.ends board

* ----------------------------------------------------------------------------
* Static controls in place of the sequencer
* ----------------------------------------------------------------------------
* Each line has the 50 ohm source impedance of the bench's generators.
.subckt static_controls pd clk code0 code1 code2 code3 code4 code5 bypass strobe vss
+ pdlevel=0 code=32 bypasslevel=0
vpd      pds   vss {pdlevel*vdd}
vclk     clks  vss 0
vbyp     byps  vss {bypasslevel*vdd}
vstb     stbs  vss 0
vc0      c0s   vss {vdd*(floor(code/1)  - 2*floor(code/2))}
vc1      c1s   vss {vdd*(floor(code/2)  - 2*floor(code/4))}
vc2      c2s   vss {vdd*(floor(code/4)  - 2*floor(code/8))}
vc3      c3s   vss {vdd*(floor(code/8)  - 2*floor(code/16))}
vc4      c4s   vss {vdd*(floor(code/16) - 2*floor(code/32))}
vc5      c5s   vss {vdd*(floor(code/32) - 2*floor(code/64))}
rpd      pds   pd     50
rclk     clks  clk    50
rbyp     byps  bypass 50
rstb     stbs  strobe 50
rc0      c0s   code0  50
rc1      c1s   code1  50
rc2      c2s   code2  50
rc3      c3s   code3  50
rc4      c4s   code4  50
rc5      c5s   code5  50
.ends static_controls
