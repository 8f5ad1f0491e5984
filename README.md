# guidewave

guidewave is a 10 Gb/s pseudo-differential transimpedance front end in IHP SG13G2 for the receiver of a short-reach optical link. It is a hard macro on sg13_lv devices for 1.08 to 1.32 V and 0 to 85 C, with power-down, a defined wake-up and a start-up offset calibration. A photodiode of 1.5 pF drives INP and a matching dummy drives INN. The photodiode capacitance, the bond wire with the lumped coil L_int, and the input node's capacitance C_int form a third-order ladder that is terminated by the input resistance of a common-gate stage. Two resistively loaded pairs and an open-drain buffer into 50 ohm follow. An offset loop senses the outputs through an rhigh and cap_cmim low-pass and sinks the mean photocurrent at the inputs, and at wake-up a sequencer trims the loop's residual offset with a 6-bit current DAC and a StrongARM comparator.

```
 photodiode  Rs   bond    pad   L_int
 I, 1.5p ---/\/--UUU--+---||--+--UUU-- INA --[common gate A]--+
                                                              +--[pair]--[pair]--[buffer]--> OUTP/OUTN
 dummy 1.5p -/\/--UUU-+---||--+--UUU-- INB --[common gate B]--+                      |   (50 ohm to VTERM)
                                        ^                                            |
          NMOS sinks <-- sensing pair <-- rhigh/cap_cmim low-pass <------------------+
                              ^ trim DAC <-- code[5:0] -- sequencer <-- comparator <-+
```

## Results

The table gives the figures of the latest `signoff run signoff/guidewave.toml` on the schematic (transistor level with estimated wire loads, no layout). Each is at tt (1.20 V, 27 C) unless the column says otherwise. The worst corner is named where a row is judged at every corner.

| Figure | Bench | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | ac | 61.1 dBohm | 56.2 dBohm (ss_hot) | at least 56 | met |
| -3 dB bandwidth, 1.5 pF photodiode, R_s = 2 ohm | ac | 3.78 GHz | 2.83 GHz (ss_cold) | at least 5 | missed at every corner |
| Coil gain (bandwidth with coil over coil shorted) | ladder | 1.97 | | at least 1.5 | met |
| Eye opening, PRBS7 at 10 Gb/s, 100 uA pp | eye | 57.8% | 51.9% (ss_cold) | at least 50% | met |
| Bit errors, PRBS7 | eye | 0 | 0 | 0 | met |
| Bit errors after wake and calibration | system | 0 | | 0 | met |
| Wake-up, PD release to within 5 mV of final | wake | 0.58 us | 0.58 us (tt) | at most 1 us | met |
| Offset after trim, worst of 8 mismatch samples | wake | 5.8 mV | | at most 10 mV | met |
| Offset before trim, worst of 8 mismatch samples | wake | 13.0 mV | | reported | |
| Active power, buffer loaded | eye | 39.4 mW | | at most 45 mW | met |
| Offset loop phase margin, full filter | loop | 93.4 deg | 91.6 deg (ff_cold) | at least 60 | met |
| Offset loop phase margin, search | loop | 83.2 deg | 68.8 deg (ff_cold) | at least 60 | met |
| Bias start-up to 95% of final current | startup | 73 ns | 91 ns (ss_hot) | at most 150 ns | met |
| Input-stage output, lower side | bias | | 0.82 V (ss_cold) | at least 0.75 V | met |
| Input-referred noise, 1 MHz to 5 GHz (estimate from .noise) | noise | 3.03 uA | 3.45 uA (ff_cold) | at most 5 uA (stretch) | met |
| Power-down current, light on | pd | | 20.5 uA (ff_cold, 85 C) | at most 10 uA (stretch) | missed |
| Sequencer outputs unknown after reset | logic | 0 | | 0 | met |

The bandwidth is open after four recorded attempts, with its best figure and reason in signoff/pending. So are the parts not built yet: the Verilog-A model, the cocotb bench of the sequencer, its OpenROAD flow and the remaining planted faults. The drawn core is signed off on its own (signoff/core.toml), and signoff/guidewave.toml now simulates it from its layout, with the figures of both netlists in the design notes of the drawn core. The datasheet is doc/datasheet.rst, the review findings and their coverage are in doc/design_review.rst, and the design failures met on the way are in doc/design_notes.rst.

## Running it

Set up and run the whole sign-off at the kit's defaults, then the test command:

```
make signoff
make test
```

`make signoff` builds the sequencer image for Icarus and runs `signoff run signoff/guidewave.toml`. `make layout` writes the drawn core to build/layout/core.gds, which `signoff run signoff/core.toml` checks (DRC, LVS, extraction and the transimpedance row with the core extracted). `make extracted` writes the core's sign-off netlist, signoff's extraction with each multi-finger device merged back into one instance, which both configurations simulate; `make signoff` and `.ci/run` build it first. `signoff sim signoff/guidewave.toml BENCH --schematic` simulates the core's schematic with its wire estimates instead, and `make core-extracted` records ac and eye both ways at every corner in runs/core_extracted.txt. `make test` runs the sequencer's Icarus benches and the Python tests of the measurements. `make sim BENCH=ac CORNER=tt` runs one bench at one corner, `make tables` writes the gm/ID and standard-cell delay tables under build/tables, and `make rs-sweep` records bandwidth against the photodiode's series resistance in runs/rs_sweep.txt. `make crossings` and `make range-run` record the corner crossings and the eye at every mismatch sample in runs/, and `make plots` draws doc/plots/. `bash .ci/run` builds, tests and signs off from a fresh clone.

## Tools

The project needs the following tools, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim | every bench, with the sequencer run in Icarus through d_cosim |
| Icarus Verilog 13 | the sequencer's image for d_cosim and its benches |
| IHP SG13G2 PDK under $PDK_ROOT | device models and the sg13g2_stdcell netlists |
| Python 3 with numpy and pytest | measurements, tables and tests (CI installs numpy and pytest into build/venv) |
| matplotlib | `make plots` only, which draws doc/plots/ |
| gdstk 1.0.2 | `make layout`, installed into build/venv (`make layout-venv`) |
| KLayout with its Python module | the kit's PCells for `make layout`, run through $PYTHON_EXE, and the layout picture |

cocotb, OpenVAF and OpenROAD are named by the specification for parts that are not built yet.
