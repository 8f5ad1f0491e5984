# guidewave

guidewave is a 10 Gb/s pseudo-differential transimpedance front end in IHP SG13G2 for the receiver of a short-reach optical link. It is a hard macro on sg13_lv devices for 1.08 to 1.32 V and 0 to 85 C, with power-down, a defined wake-up and a start-up offset calibration. A photodiode of 1.5 pF drives INP and a matching dummy drives INN. The photodiode capacitance, the bond wire with the lumped coil L_int, and the input node's capacitance C_int form a third-order ladder that is terminated by the input resistance of a common-gate stage. Two resistively loaded pairs and an open-drain buffer into 50 ohm follow, each on a tail that tracks the rppd loads. An offset loop senses the outputs through an rhigh and cap_cmim low-pass and sinks the mean photocurrent at the inputs. At wake-up a sequencer trims the loop's residual offset with a 6-bit current DAC, which shifts the sensed outputs ahead of the filter, and a StrongARM comparator.

```
 photodiode  Rs   bond    pad   L_int          core (drawn)
 I, 1.5p ---/\/--UUU--+---||--+--UUU-- INA --[common gate A]--+
                                                              +--[pair]--[pair]--[buffer]--> OUTP/OUTN
 dummy 1.5p -/\/--UUU-+---||--+--UUU-- INB --[common gate B]--+                      |   (50 ohm to VTERM)
                                        ^                                            |
          NMOS sinks <-- sensing pair <-- rhigh/cap_cmim low-pass <-- trim R <-------+
                                                          trim DAC --^   comparator <-+
                                                 code[5:0] -- sequencer <-------------+
```

## Results

The table gives the figures of `signoff run signoff/guidewave.toml` as .ci/run runs it. The drawn core (both input stages with C_int, and the gain stage) is simulated from its extraction, every other block from its schematic with estimated wire loads. Figures at tt are at 1.20 V and 27 C. Where a row is judged at every corner, the worst corner is named.

| Figure | Bench | tt | Worst corner | Source | Limit | Status |
|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | ac | 58.3 dBohm | 56.8 dBohm (ss_hot) | extracted core | at least 56 | met |
| -3 dB bandwidth, 1.5 pF photodiode, R_s = 2 ohm | ac | 3.89 GHz | 3.08 GHz (ss_cold) | extracted core | at least 5 | out of reach |
| Coil gain (bandwidth with coil over coil shorted) | ladder | 1.87 | | extracted core | at least 1.5 | met |
| Eye opening, PRBS7 at 10 Gb/s, 100 uA pp | eye | 59.4% | 54.0% (ss_cold) | extracted core | at least 50% | met |
| Bit errors after wake, calibration, mean light and PRBS7 | system | 0 | 0 (every corner) | extracted core | 0 | met |
| Offset after trim, 8 mismatch samples at each corner | wake | 3.1 mV | 3.5 mV (ss_cold) | extracted core | at most 10 mV | met |
| Offset before trim, same samples | wake | 8.4 mV | 20.6 mV (ss_cold) | extracted core | reported | |
| Wake-up, PD release to within 5 mV of final | wake | 0.42 us | 0.44 us (ss_hot) | extracted core | at most 1 us | met |
| Active power, buffer loaded | eye | 43.8 mW | | extracted core | at most 45 mW | met |
| Input-stage output, lower side | bias | | 0.82 V (ss_cold) | extracted core | at least 0.75 V | met |
| Offset loop phase margin, full filter | loop | 94.5 deg | 93.1 deg (ff_cold) | extracted core | at least 60 | met |
| Offset loop phase margin, search | loop | 87.0 deg | 74.3 deg (ff_cold) | extracted core | at least 60 | met |
| Bias start-up to 95% of every tail's final current | startup | 57 ns | 80 ns (ss_hot) | extracted core | at most 150 ns | met |
| Lowest tail voltage (row of the project's own) | bias | | 0.147 V (ss_cold) | extracted core | at least 0.13 V | met |
| Tail replica loop margin (row of the project's own) | loop | 93.5 deg | 93.2 deg (ff_cold) | extracted core | at least 60 | met |
| Loop range (row of the project's own) | range | 720 uA | 400 uA (ss_cold) | extracted core | at least 200 uA | met |
| Input-referred noise, 1 MHz to 5 GHz (estimate from .noise) | noise | 3.10 uA | 3.49 uA (ff_cold) | extracted core | at most 5 uA (stretch) | met |
| Power-down current, light on | pd | | 21.1 uA (ff_cold, 85 C) | extracted core | at most 10 uA (stretch) | missed |
| Sequencer outputs unknown after reset | logic | 0 | | RTL in Icarus | 0 | met |
| Sequencer setup slack at 100 MHz, 5% derate | flow | | 4.60 ns (slow) | routed layout | at least 0 | met |
| Sequencer hold slack, 5% derate | flow | | 0.075 ns (fast) | routed layout | at least 0 | met |
| Sequencer detailed-route violations | flow | 0 | | routed layout | 0 | met |

The transimpedance spreads 2.3 dB over the four corners (56.8 to 59.1 dBohm), against 8.1 dB in the first landing. With the core from its schematic (`signoff sim signoff/guidewave.toml ac --corner C --schematic`) the bandwidth is 3.15, 2.31, 2.31 and 3.86 GHz at tt, ss_cold, ss_hot and ff_cold, against 3.89, 3.08, 3.09 and 4.24 GHz with the core extracted. The schematic carries wire estimates taken from the extraction, and it keeps the kit's pre-layout gate overlap, which the extracted netlist leaves to the extraction (design notes, section 4). On that schematic the eye is 40.7% at ss_cold and 41.4% at ss_hot, below the limit, so the real figure lies between the two netlists and signoff/pending lists it. The offset after trim is 1.7 mV rms over the 32 samples (runs/offset_spread.txt).

The drawn core passes `signoff run signoff/core.toml` (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, an LVS match, transimpedance with the core extracted of at least 56.8 dBohm at every corner, and its planted layout fault caught. Its area is 10744 um2 (142.3 x 75.5 um). The core's sign-off netlist is Magic's extraction with the fingers of each multi-finger device merged back into one device with its finger count (layout/merge_fingers.py), which signoff checks against the schematic and Magic's capacitance. One device a finger overstated the drain junction and cost 2.7 times the CPU time of a wake run.

The sequencer is taken from its RTL to GDS by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform at 100 MHz (flow/run.sh, the bench flow). The routed block has 141 cells in 2281 um2 of cell area and is timed with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty on the flow's extracted SPEF, with a 5% derate. The setup figure is the 5 ns bound on PD's asynchronous path into the release flip-flops, and the register and port paths of the clock keep 6.97 ns at slow and 7.46 ns at fast. Hold is tightest at fast between the two release flip-flops. A run takes about 3 minutes and 4 CPU-minutes with two threads (runs/flow.txt).

The guidewave configuration ends SIGNOFF OPEN, with every failure on the pending list: the bandwidth row, which is out of reach after four recorded attempts, and the rows of parts not built yet (the Verilog-A model and the cocotb bench of the sequencer). signoff/pending also lists the plan's targets still missed, among them the CI time: `bash .ci/run` in a fresh clone took 27 min 42 s on 8 cores (while one further simulation shared them), of which the guidewave run took 26 minutes and about 170 CPU-minutes, against the plan's 25 minutes and 150 CPU-minutes. The datasheet is doc/datasheet.rst, the review findings and their coverage are in doc/design_review.rst, and the design failures met on the way are in doc/design_notes.rst.

## Running it

Set up and run the whole sign-off at the kit's defaults, then the test command:

```
make signoff
make test
```

Both build what they need, the pinned venv in build/venv (requirements.txt) included. `make signoff` builds the sequencer image for Icarus, the core's layout and its extracted netlist, and runs `signoff run` on each configuration in signoff/. `make test` runs the sequencer's Icarus benches and the Python tests of the measurements and of the netlist merge. `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `bash .ci/run` builds, tests and signs off from a fresh clone, and prints its wall time.

Longer runs are make targets that record their commands and results in runs/:

| Target | Record |
|---|---|
| `make offset-spread` | offset after trim and the search of every wake sample at the four corners |
| `make core-extracted` | ac and eye at every corner, core extracted and from its schematic |
| `make crossings` | each block's shortest bench, the loop range and the eye at the corner crossings |
| `make rs-sweep` | bandwidth against the photodiode's series resistance |
| `make range-run` | the eye with light on at every mismatch sample |
| `make flow` | the sequencer's flow to GDS and its slack and routing violations |

`make tables` writes the gm/ID and standard-cell delay tables under build/tables, and `make layout` writes build/layout/core.gds. `make datasheet` runs ac and eye at the four corners and wake at tt into build/datasheet, and draws the datasheet's plots into doc/plots from those runs, runs/rs_sweep.txt and the behavioural model's records runs/model_rs_sweep.txt and runs/offset_draws.csv. It fails at once while either of the model's records is missing.

## Tools

The project needs the following tools, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim | every bench, with the sequencer run in Icarus through d_cosim |
| Icarus Verilog 13 | the sequencer's image for d_cosim and its benches |
| IHP SG13G2 PDK under $PDK_ROOT | device models, PCells, DRC deck and the sg13g2_stdcell netlists |
| KLayout with its Python module | the kit's PCells for `make layout` through $PYTHON_EXE, DRC, and the layout picture |
| Magic and netgen | extraction and LVS, run by signoff |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys 0.69 and OpenROAD | the sequencer's flow to GDS and its final timing |
| Python 3 with the packages of requirements.txt | numpy, pytest, gdstk, matplotlib and pillow, pinned, installed into build/venv by `make venv` |

cocotb and OpenVAF are named by the specification for parts that are not built yet.
