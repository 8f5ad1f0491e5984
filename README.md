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

The datasheet is doc/datasheet.rst. The review findings and the test or run that covers each are in doc/design_review.rst, and the design failures met on the way, the attempts at missed figures and the behavioural model's fit are in doc/design_notes.rst.

## Results

The table gives the figures of `signoff run signoff/guidewave.toml` as .ci/run runs it. The drawn core (both input stages with C_int, and the gain stage) is simulated from its extraction, every other block from its schematic with estimated wire loads. Figures at tt are at 1.20 V and 27 C. Where a row is judged at every corner, the worst corner is named.

| Figure | Bench | tt | Worst corner | Source | Limit | Status |
|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | ac | 58.3 dBohm | 56.8 dBohm (ss_hot) | extracted core | at least 56 | met |
| -3 dB bandwidth, 1.5 pF photodiode, R_s = 2 ohm | ac | 3.91 GHz | 3.10 GHz (ss_cold) | extracted core | at least 5 | out of reach |
| Coil gain (bandwidth with coil over coil shorted) | ladder | 1.88 | | extracted core | at least 1.5 | met |
| Eye opening, PRBS7 at 10 Gb/s, 100 uA pp | eye | 59.5% | 54.1% (ss_cold) | extracted core | at least 50% | met |
| Bit errors after wake, calibration, mean light and PRBS7 | system | 0 | 0 (every corner) | extracted core | 0 | met |
| Offset after trim, 8 mismatch samples at each corner | wake | 2.9 mV | 5.4 mV (ss_cold) | extracted core | at most 10 mV | met |
| Offset before trim, same samples | wake | 7.3 mV | 18.5 mV (ss_cold) | extracted core | reported | |
| Wake-up, PD release to within 5 mV of final | wake | 0.42 us | 0.44 us (ss_hot), 0.46 us over the 32 samples | extracted core | at most 1 us | met |
| Active power, buffer loaded | eye | 44.0 mW | | extracted core | at most 45 mW | met |
| Input-stage output, lower side | bias | | 0.816 V (ss_cold) | extracted core | at least 0.75 V | met |
| Offset loop phase margin, full filter | loop | 93.7 deg | 92.4 deg (ff_cold) | extracted core | at least 60 | met |
| Offset loop phase margin, search | loop | 83.6 deg | 68.0 deg (ff_cold) | extracted core | at least 60 | met |
| Bias start-up to 95% of every tail's final current | startup | 57 ns | 80 ns (ss_hot) | extracted core | at most 150 ns | met |
| Model bandwidth against the transistors' | model | 0.11% | 0.20% (ss_hot) | model and extracted core | at most 10% | met |
| Model transimpedance against the transistors' (row of the project's own) | model | 0.027 dB | 0.041 dB (ff_cold) | model and extracted core | at most 1 dB | met |
| Lowest tail voltage (row of the project's own) | bias | | 0.147 V (ss_cold) | extracted core | at least 0.13 V | met |
| Tail replica loop margin (row of the project's own) | loop | 93.5 deg | 93.2 deg (ff_cold) | extracted core | at least 60 | met |
| Loop range (row of the project's own) | range | 860 uA | 480 uA (ss_cold) | extracted core | at least 200 uA | met |
| Input-referred noise, 1 MHz to 5 GHz (estimate from .noise) | noise | 3.28 uA | 3.74 uA (ff_cold) | extracted core | at most 5 uA (stretch) | met |
| Power-down current, light on | pd | | 21.1 uA (ff_cold, 85 C) | extracted core | at most 10 uA (stretch) | missed |
| Sequencer bench failures (cocotb, 2964 checks) | logic | 0 | | RTL in Icarus | 0 | met |
| Sequencer outputs unknown after reset | logic | 0 | | RTL in Icarus | 0 | met |
| Sequencer setup slack at 100 MHz, 5% derate | flow | | 4.60 ns (slow) | routed layout | at least 0 | met |
| Sequencer hold slack, 5% derate | flow | | 0.075 ns (fast) | routed layout | at least 0 | met |
| Sequencer detailed-route violations | flow | 0 | | routed layout | 0 | met |

The figures are those of `signoff run --release signoff/guidewave.toml` in a fresh CI clone, whose benches, corners and seeds are those of CI's own `signoff run`. The last CI run, after a refactor of the PRBS generator that leaves every bit the same, gave the same value for every row. The transimpedance spreads 2.3 dB over the four corners (56.8 to 59.1 dBohm). With the core from its schematic the bandwidth is 3.17, 2.32, 2.32 and 3.88 GHz at tt, ss_cold, ss_hot and ff_cold (runs/schematic_ac.txt), against 3.91, 3.10, 3.12 and 4.25 GHz with the core extracted. The schematic carries wire estimates taken from the extraction, and it keeps the kit's pre-layout gate overlap, which the extracted netlist leaves to the extraction (design notes, section 4). On that schematic the eye is 41.0% at ss_cold and 41.7% at ss_hot (runs/schematic_eye.txt), below the limit, so the real figure lies between the two netlists and signoff/pending lists it. The offset after trim is 1.95 mV rms over the 32 samples (runs/offset_spread.txt).

The behavioural model (model/guidewave.va) is fitted at each corner from block simulations of the same netlists, the core from its extraction, wired as the architecture connects the blocks rather than through the analog top, so that a wiring slip there shows as a disagreement. Its long runs are recorded in runs/: PRBS15 at 10 Gb/s opens the eye 50.8% at ss_cold and 54.4% at tt with no bit error and 2.6 and 3.2 mV of baseline wander (runs/model_prbs15.txt). Over 1000 fixed-seed mismatch draws at each corner, searched by the sequencer's algorithm, the offset after trim is at most 6.1 mV and 1.86 mV rms at worst, none of the 4000 over 10 mV (runs/model_offsets.txt). Its bandwidth against R_s lies within 0.3% of the transistors' (runs/model_rs_sweep.txt, runs/rs_sweep.txt).

The drawn core passes `signoff run signoff/core.toml` (SIGNOFF PASS): zero DRC errors in the kit's KLayout deck, an LVS match, transimpedance with the core extracted of at least 56.8 dBohm at every corner, and its planted layout fault caught. Its area is 10744 um2 (142.3 x 75.5 um). The core's sign-off netlist is Magic's extraction with the fingers of each multi-finger device merged back into one device with its finger count (layout/merge_fingers.py).

The sequencer is taken from its RTL to GDS by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform at 100 MHz (flow/run.sh, the bench flow). The routed block has 141 cells in 2281 um2 of cell area and is timed with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty on the flow's extracted SPEF, with a 5% derate. The setup figure is the 5 ns bound on PD's asynchronous path into the release flip-flops. Its cocotb bench (tb/test_gw_sequencer.py, around a Python model of the loop, DAC and comparator) checks the final code, the strobe, bypass and ready counts, power-down in mid-search and a comparator that never resolves.

Four faults are planted and caught: crossed sensing-pair mirrors (loop_stability), the buffer's tail on the second pair's tail line in the analog top (model_transimpedance, a slip that no block fit sees), a bit kept on the wrong comparator sense (logic_bench) and a gain-pair finger wired to the other side (core LVS).

signoff/pending lists what is still open: the bandwidth row, out of reach after four recorded attempts, the stretch row of power-down current, and the plan's own targets still missed, each with its best figure. Among them is the CI time: `bash .ci/run` in a fresh clone with an empty HOME took 22 min 21 s on 8 cores, within the plan's 25 minutes, but 150.1 CPU-minutes against its 150 (165 in the run before, with the same benches).

## Sign-off verdicts

`signoff run --release` was run on both configurations in a fresh CI clone, before the PRBS generator's refactor:

| Configuration | Verdict |
|---|---|
| signoff/core.toml | SIGNOFF PASS (6 passed; lef, rebuilt and goals not applicable) |
| signoff/guidewave.toml | SIGNOFF OPEN: every row but the bandwidth is met, the three faults are caught, and the bandwidth row is out of reach (3.10 GHz at ss_cold against 5 GHz) |

Only SIGNOFF PASS is signed off, so the front end is not.

## Running it

Set up and run the whole sign-off at the kit's defaults, then the test command:

```
make signoff
make test
```

Both build what they need, the pinned venv in build/venv (requirements.txt) included. `make signoff` builds the sequencer image for Icarus, the core's layout and its extracted netlist and the behavioural model, and runs `signoff run` on each configuration in signoff/. `make test` runs the sequencer's cocotb bench and its Icarus reset test, and the Python tests of the measurements, the model's fits, the plots' readers and the netlist merge. `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `bash .ci/run` builds, tests and signs off from a fresh clone, and prints its wall time.

Longer runs are make targets that record their commands and results in runs/:

| Target | Record |
|---|---|
| `make offset-spread` | offset after trim and the search of every wake sample at the four corners |
| `make core-extracted` | ac and eye at every corner, core extracted and from its schematic |
| `make crossings` | each block's shortest bench, the loop range and the eye at the corner crossings |
| `make rs-sweep` | bandwidth against the photodiode's series resistance, transistors |
| `make range-run` | the eye with light on at every mismatch sample |
| `make flow` | the sequencer's flow to GDS and its slack and routing violations |
| `make model-prbs15` | PRBS15 through the behavioural model: eye, bit errors and baseline wander |
| `make model-offsets` | 1000 mismatch draws of the model before and after the sequencer's search, every corner |
| `make model-rs-sweep` | the model's bandwidth against the photodiode's series resistance |

`make tables` writes the gm/ID and standard-cell delay tables under build/tables, `make layout` writes build/layout/core.gds, and `make model` compiles model/guidewave.va into build/model/guidewave.osdi. `make datasheet` runs ac and eye at the four corners and wake at tt into build/datasheet, and draws the datasheet's plots into doc/plots from those runs, runs/rs_sweep.txt and the behavioural model's records runs/model_rs_sweep.txt and runs/offset_draws.csv. It fails at once while either of the model's records is missing.

## Tools

The project needs the following tools, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim and OSDI | every bench, with the sequencer run in Icarus through d_cosim and the behavioural model loaded as OSDI |
| OpenVAF | compiles the behavioural model (`make model`) |
| Icarus Verilog 13 | the sequencer's image for d_cosim, its cocotb bench and its reset test |
| IHP SG13G2 PDK under $PDK_ROOT | device models, PCells, DRC deck and the sg13g2_stdcell netlists |
| KLayout with its Python module | the kit's PCells for `make layout` through $PYTHON_EXE, DRC, and the layout picture |
| Magic and netgen | extraction and LVS, run by signoff |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys 0.69 and OpenROAD | the sequencer's flow to GDS and its final timing |
| Python 3 with the packages of requirements.txt | numpy, pytest, gdstk, matplotlib, pillow and cocotb, pinned, installed into build/venv by `make venv` |
