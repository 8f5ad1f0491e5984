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

The table gives the figures of `signoff run signoff/guidewave.toml` as `bash .ci/run` ran it in a fresh clone (runs/signoff_guidewave.txt holds its figure lines). The drawn core (both input stages with C_int, and the gain stage) is simulated from its merged extraction with the kit's pre_layout = 1 kept on every MOS, every other block from its schematic with estimated wire loads. Figures at tt are at 1.20 V and 27 C. The five corners are tt, ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, 0 C) and ss_hot_bcs (slow devices at 1.08 V and 85 C with bcs passives). Where a row is judged at every corner, the worst corner is named.

| Figure | Bench | tt | Worst corner | Source | Limit | Status |
|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | ac | 57.40 dBohm | 55.47 dBohm (ss_hot_bcs) | extracted core | at least 56 | missed at ss_hot_bcs |
| -3 dB bandwidth, 1.5 pF photodiode, R_s = 2 ohm | ac | 3.65 GHz | 2.78 GHz (ss_cold) | extracted core | at least 5 | out of reach |
| Coil gain (bandwidth with coil over coil shorted) | ladder | 1.88 | | extracted core | at least 1.5 | met |
| Eye opening over the swing, PRBS7 at 10 Gb/s, 100 uA pp | eye | 40.7% | 34.8% (ss_cold) | extracted core | at least 50% | missed |
| Eye opening over the eye's amplitude (row of the project's own) | eye | 58.2% | 51.9% (ss_cold) | extracted core | at least 50% | met |
| The same over 8 mismatch samples at ss_cold (row of the project's own) | eye | | 51.3% (sample 5) | extracted core | at least 50% | met |
| The same after wake, calibration and mean light (row of the project's own) | system | 56.8% | 50.8% (ss_cold) | extracted core | at least 50% | met |
| Bit errors after wake, calibration, mean light and PRBS7 | system | 0 | 0 (every corner) | extracted core | 0 | met |
| Output shift with 50 uA of mean light, system bench | system | 0.91 mV | 1.26 mV (ss_cold) | extracted core | at most 2.5 mV | met |
| Output shift with 50 uA of mean light, DC sweep | range | 1.33 mV | 1.73 mV (ss_cold) | extracted core | at most 2.5 mV | met |
| Offset after trim, 8 mismatch samples at each corner | wake | 2.54 mV | 3.96 mV (ss_hot) | extracted core | at most 10 mV | met |
| Offset before trim, same samples | wake | 12.0 mV | 14.2 mV (ss_hot) | extracted core | reported | |
| Wake-up, PD release to within 5 mV of final | wake | 0.42 us | 0.53 us (ss_hot_bcs, sample 5) | extracted core | at most 1 us | met |
| Active power, buffer loaded | eye | 44.7 mW | | extracted core | at most 45 mW | met |
| Input-stage output, lower side | bias | | 0.799 V (ss_cold) | extracted core | at least 0.75 V | met |
| Tails' drain-source voltage over VDSAT, least (row of the project's own) | bias | | -27 mV (ss_cold) | extracted core | at least 50 mV | missed |
| Offset loop phase margin, full filter | loop | 92.2 deg | 91.5 deg (ff_cold) | extracted core | at least 60 | met |
| Offset loop phase margin, search | loop | 82.7 deg | 69.4 deg (ff_cold) | extracted core | at least 60 | met |
| Tail replica loop margin (row of the project's own) | loop | 93.3 deg | 92.6 deg (ss_cold) | extracted core | at least 60 | met |
| Loop range (row of the project's own) | range | 2660 uA | 610 uA (ss_cold) | extracted core | at least 200 uA | met |
| Bias start-up to 95% of every tail's final current | startup | 56 ns | 100 ns (ss_cold) | extracted core | at most 150 ns | met |
| Model bandwidth against the transistors' | model | 1.08% | 1.35% (ss_cold) | model and extracted core | at most 10% | met |
| Model transimpedance against the transistors' (row of the project's own) | model | 0.011 dB | 0.021 dB (ss_cold) | model and extracted core | at most 1 dB | met |
| Input-referred noise, 1 MHz to 5 GHz (estimate from .noise) | noise | 3.97 uA | 4.61 uA (ff_cold) | extracted core | at most 5 uA (stretch) | met |
| Power-down current, light on | pd | | 213 uA (ff_cold, 85 C) | extracted core | at most 10 uA (stretch) | missed |
| Sequencer bench failures (cocotb) | logic | 0 | | RTL in Icarus | 0 | met |
| Sequencer outputs unknown after reset | logic | 0 | | RTL in Icarus | 0 | met |
| Sequencer setup slack at 100 MHz, 5% derate | flow | | 4.60 ns (slow) | routed layout | at least 0 | met |
| Sequencer hold slack, 5% derate | flow | | 0.075 ns (fast) | routed layout | at least 0 | met |
| Sequencer detailed-route violations | flow | 0 | | routed layout | 0 | met |

The eye row is judged over the output swing, the lowest one less the highest zero over the highest one less the lowest zero at the best sampling phase, as the specification asks. Half the swing at 10 Gb/s needs an isolated one to reach three quarters of the swing, which with this response's shape takes 3.84 GHz at tt and 3.17 GHz at ss_cold, so the row misses with the bandwidth row. Three attempts are recorded (runs/eye_swing_attempt_1.txt to runs/eye_swing_attempt_3.txt, design notes, section 12.1). The opening over the eye's amplitude (mean one less mean zero), which ISI lowers, is kept at 50% by three rows of the project's own: at every corner, on every one of the 8 mismatch samples at ss_cold, and on the whole sequence. The master constant-gm cell was made long, wide and split into separate instances so that the eye holds on the samples (51.26 to 52.08% against 49.09 to 52.00% before, runs/eye_samples_ss_cold.txt, design notes, section 12.3). The whole sequence reads 0.7 to 1.5 points under the eye bench at every corner at the same 5 ps step (runs/eye_system.txt), and the cause is not found (design notes, section 12.4).

The transimpedance misses at the fifth corner, 55.47 dBohm against 56, and holds 56.91 dBohm or more at the other four. The common-gate load loses 1.67 dB with the rppd from ss_hot to ss_hot_bcs, and the buffer, whose tail follows the gain-stage gm cell, makes up only 0.92 dB of it, because its gm at 48 uA/um goes as R^-0.55 while its current goes as R^-1.34. Three attempts are recorded (runs/zt_bcs_attempt_1.txt to runs/zt_bcs_attempt_3.txt, design notes, section 12.2). Over the 8 fixed-seed samples the transimpedance spans 56.11 to 57.29 dBohm at ss_hot and 54.88 to 55.75 dBohm at ss_hot_bcs (`make zt-mismatch`, runs/zt_mismatch.txt).

The sign-off netlist of the core is Magic's extraction through signoff, with the fingers of each multi-finger device merged back into one device with its finger count and with pre_layout = 1 written on every MOS (layout/merge_fingers.py). signoff's own extraction writes pre_layout = 0, with which the kit's model leaves the gate-to-contact fringe to an extractor that Magic does not supply. One first-pair device gives 52.6 fF of gate-drain capacitance with the switch on and 36.3 fF with it off at ss_cold (`make blocks`, overlap bench, runs/blocks.txt), and signoff/pending keeps this as a row of signoff's own.

The behavioural model (model/guidewave.va) is fitted at each corner from block simulations of the same netlists, the core from its extraction, wired as the architecture connects the blocks rather than through the analog top, so that a wiring slip there shows as a disagreement. Its bandwidth lies within 1.35% of the transistors' at every corner (run above). Its long runs in runs/ were made on the circuit before the master cell's change and the fifth corner: PRBS15 at 10 Gb/s opens the eye 48.3% at ss_cold on the amplitude figure (`make model-prbs15`, runs/model_prbs15.txt), and over 1000 fixed-seed mismatch draws at each of the first four corners the offset after trim is at most 4.9 mV (runs/model_offsets.txt). The model's offset before trim over the transistors' at the first strobe is outside its window while the loop filter still settles from power-down (`make model-offset-check`, runs/model_offset_check.txt, pending).

The drawn core passes DRC (zero errors in the kit's KLayout deck), LVS, extraction and its planted layout fault in `signoff run signoff/core.toml` in the same CI run, and its one row, the transimpedance with the core extracted, misses at ss_hot_bcs for the reason above. Its area is 12652 um2 (127.8 x 99.0 um).

The sequencer is taken from its RTL to GDS by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform at 100 MHz (flow/run.sh, the bench flow), and timed with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty on the flow's extracted SPEF, with a 5% derate. The setup figure is the 5 ns bound on PD's asynchronous path into the release flip-flops. Its cocotb bench (tb/test_gw_sequencer.py, around a Python model of the loop, DAC and comparator) checks the final code, the centred residual, the strobe, bypass and ready counts, power-down in mid-search and a comparator that never resolves.

Five faults are planted and caught: crossed sensing-pair mirrors (loop_stability), the sink mirror's diode drawn ten times too wide (loop_range), the buffer's tail on the second pair's tail line in the analog top (model_transimpedance, a slip that no block fit sees), a bit kept on the wrong comparator sense (logic_bench) and a gain-pair finger wired to the other side (core LVS).

signoff/pending lists what is still open: the transimpedance at ss_hot_bcs, the bandwidth row (out of reach after four recorded attempts), the eye over the swing, the tail-headroom row of the project's own, the stretch row of power-down current, signoff's pre_layout setting, the plan's own targets still missed and the review findings not built yet, each with its best figure. `bash .ci/run` in a fresh clone with an empty HOME took 18 min 53 s on 8 cores and 129.6 CPU-minutes (user and system time of all it ran, runs/signoff_guidewave.txt), and 23 min 41 s with 159.3 CPU-minutes and 23 min 33 s with 162.0 CPU-minutes in the runs before and after it, with the same circuit, benches and figures on the same machine, within the specification's aim of 30 minutes. .ci/run prints the simulation time of each bench: the 45 wake runs take 77.9 of its 129.4 simulation minutes.

## Sign-off verdicts

The last `bash .ci/run` in a fresh clone gave the verdicts below. `signoff run --release` on each configuration, run in a fresh clone of the commit before (the same circuit, benches and figures), gave those of the last column.

| Configuration | Verdict | With --release |
|---|---|---|
| signoff/core.toml | SIGNOFF OPEN (5 passed; the transimpedance at ss_hot_bcs, 55.47 dBohm against 56, is open; lef, rebuilt and goals not applicable) | SIGNOFF FAIL: the transimpedance at ss_hot_bcs fails; DRC, LVS, extraction and the fault pass |
| signoff/guidewave.toml | SIGNOFF OPEN: the transimpedance at ss_hot_bcs, the bandwidth (out of reach, 2.78 GHz at ss_cold), the eye over the swing (34.8% at ss_cold) and tail_headroom (-27 mV) are open, every other row is met, and the four faults are caught | SIGNOFF FAIL: the transimpedance at ss_hot_bcs, the eye over the swing, tail_headroom and the bandwidth fail (the bandwidth noted as out of reach with its recorded attempts); the four faults are caught |

Only SIGNOFF PASS is signed off, so neither the front end nor the core is. A release is kept back by the transimpedance at ss_hot_bcs, the eye over the swing and tail_headroom in the front end, and by the transimpedance at ss_hot_bcs in the core.

## Running it

Set up and run the whole sign-off at the kit's defaults, then the test command:

```
make signoff
make test
```

Both build what they need, the pinned venv in build/venv (requirements.txt) included. `make signoff` builds the sequencer image for Icarus, the core's layout and its extracted netlist and the behavioural model, and runs `signoff run` on each configuration in signoff/. `make test` runs the sequencer's cocotb bench and its Icarus reset test, and the Python tests of the measurements, the model's fits, the plots' readers, the netlist merge, the eye-against-bandwidth study (tools/eye_swing.py) and the bench-time summary that .ci/run prints (tools/bench_times.py). `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `bash .ci/run` builds, tests and signs off from a fresh clone, and prints its wall time.

Longer runs are make targets that record their commands and results in runs/. None of them runs in CI. The records of `make core-extracted`, `make offset-spread` and `make flow` belong to the revision signed off before the realistic netlist (pre_layout = 1). Those of `make bias-mismatch`, `make offset-lit`, `make crossings`, `make range-run` and the model's targets, and runs/zt_mismatch_ss_hot.txt, belong to the circuit before the master cell's change and the fifth corner. No figure of the results above is taken from them unless it says so.

| Target | Record |
|---|---|
| `make blocks` | the block benches that hold no row (drive, loop_block, comparator, seq_smoke, overlap) at the five corners, the supply rejection at tt and ss_cold with 8 samples, and comparator_offset at each corner's output common mode from the macro's own wake run, runs/blocks.txt |
| `make eye-system` | the eye bench beside the whole sequence at the five corners, on both figures, runs/eye_system.txt (from a sign-off run's folder with EYE_SYSTEM_FROM) |
| `make core-extracted` | ac and eye at every corner, core extracted and from its schematic, runs/core_extracted.txt |
| `make zt-mismatch` | transimpedance over the 8 mismatch samples at ss_hot and at ss_hot_bcs, runs/zt_mismatch.txt |
| `make bias-mismatch` | the bias bench over the same samples, runs/bias_mismatch_ss_hot.txt |
| `make offset-lit` | the system bench over the offset row's 32 samples: offset with 50 uA of mean light, and scaled to 200 uA, runs/offset_lit.txt |
| `make offset-spread` | offset after trim and the search of every wake sample at the four corners, runs/offset_spread.txt |
| `make crossings` | each block's shortest bench, the loop range and the eye at the corner crossings, runs/crossings.txt |
| `make rs-sweep` | bandwidth against the photodiode's series resistance, transistors, runs/rs_sweep.txt |
| `make range-run` | the eye with light on at every mismatch sample, runs/range_run.txt |
| `make flow` | the sequencer's flow to GDS and its slack and routing violations, runs/flow.txt |
| `make model-prbs15` | PRBS15 through the behavioural model: eye, bit errors and baseline wander, runs/model_prbs15.txt |
| `make model-offsets` | 1000 mismatch draws of the model before and after the sequencer's search, every corner, runs/model_offsets.txt |
| `make model-offset-check` | the model's offset before trim against 32 transistor samples a corner at the first strobe, runs/model_offset_check.txt |
| `make model-rs-sweep` | the model's bandwidth against the photodiode's series resistance, runs/model_rs_sweep.txt |

`make tables` writes the gm/ID and standard-cell delay tables under build/tables, `make layout` writes build/layout/core.gds, and `make model` compiles model/guidewave.va into build/model/guidewave.osdi. `make datasheet` runs ac and eye at the five corners, wake at tt and the supply bench at tt and ss_cold into build/datasheet, and draws the datasheet's plots into doc/plots from those runs, runs/rs_sweep.txt and the behavioural model's records runs/model_rs_sweep.txt and runs/offset_draws.csv. It fails at once while either of the model's records is missing.

## Tools

The project needs the following tools, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with d_cosim and OSDI | every bench, with the sequencer run in Icarus through d_cosim and the behavioural model loaded as OSDI |
| OpenVAF | compiles the behavioural model (`make model`) |
| Icarus Verilog 13 | the sequencer's image for d_cosim, its cocotb bench and its reset test |
| IHP SG13G2 PDK under $PDK_ROOT | device models, PCells, DRC deck and the sg13g2_stdcell netlists |
| KLayout with its Python module | the kit's PCells for `make layout` through $PYTHON_EXE (.ci/run takes the first Python that imports klayout.db when it is unset, and prints which), DRC, and the layout picture |
| Magic and netgen | extraction and LVS, run by signoff |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys 0.69 and OpenROAD | the sequencer's flow to GDS and its final timing |
| Python 3 with the packages of requirements.txt | numpy, pytest, gdstk, matplotlib, pillow and cocotb, pinned, installed into build/venv by `make venv` |
