# skyward-taps

Receive lane IP for a 2 Gb/s NRZ host link in IHP SG13G2, at transistor level on 1.2 V `sg13_lv` devices. It takes the pads of a 12 cm board trace (14 dB at 1 GHz) to 16-bit words at 125 MHz. The equaliser is an inductorless five-tap T/2 continuous-time transversal filter: four third-order OTA-C delay cells of 250 ps, with active-inductor emulation and gm-load terminations, and five Gilbert-cell taps summed into an M3/R1 transimpedance load. Two half-rate pairs of StrongARM slicers follow, with the first DFE tap unrolled through their threshold DACs, and CMOS 1:4 demultiplexers to 250 MHz. The lane logic (`rtl/`, SystemVerilog) resolves the speculation, assembles the words, checks PRBS7, calibrates the slicer offsets and holds the registers, and C firmware (`firmware/`) trains the codes through those registers. On a short trace a short-channel mode (CONTROL bit 3) powers down the last two delay cells and trains the three remaining taps.

```
 pad p/n ── rx_term ─┬─ delay_cell ─┬─ delay_cell ─┬─ delay_cell ─┬─ delay_cell ─┐
                    x0             x1             x2             x3             x4
                     └──────────── summer: five Gilbert taps, M3/R1 TIA ──────────┘
                          w0..w4 from five tap_dac                 │ TIA output
                    slicer e+h1    slicer e-h1    slicer o+h1    slicer o-h1    thresholds from thr_dac
                      │ ck0           │ ck0           │ ck180         │ ck180     (clk_buf each phase)
                    demux4         demux4          demux4         demux4       1:4 to ck250 (clk_div)
                      └──── rx_digital: select, PRBS7, calibration, registers ───┘ 16 bits at 125 MHz
```

## Results

The lane and block figures below come from the CI run of commit 81fb5d7 (`signoff run signoff/rxlane.toml`; `signoff sim signoff/rxlane.toml BENCH --corner CORNER` runs the same benches), in which every bench simulates the extracted layouts of the summing node, the four slicers and the five tap DACs and the schematics of the other blocks, with junction areas and estimated wire loads. The codes are those that the C firmware found on the model's bit-level mode at the same corner. The offset figures come from the row's 20 fixed-seed samples at tt on the extracted slicer (the same run), the logic and flow figures from the CI run of commit 920fa04 (the logic and its flow are unchanged since). The circuits of commit 81fb5d7 predate the scaling of the delay cell and its tune DAC to 1.25 times the current. The present circuits draw more, so that run's energy figures are low, and the energy row at the three corners comes instead from the CI run of commit 690d02b on the present circuits, with the same blocks extracted and the firmware's own codes at each corner (delay codes 9, 9 and 8).

| Figure | tt | slow | fast | Specification | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 127 bits compared | 0 | 0 | 0 | 0 | lane |
| TIA eye against +-h1 (mVppd) | 156.9 | 97.9 | 167.2 | at least 60 at slow (extracted) | lane |
| Noiseless eye, model (mVppd) | 165.8 | 113.8 | 166.9 | | lane, model |
| Model against transistors (%) | 5.6 | 16.2 | 0.2 | at most 20 | lane, model |
| Energy (pJ/bit), clock buffers included | 20.5 | 19.0 | 22.2 | at most 36 at tt | lane, CI run of commit 690d02b |
| Delay of the four cells at the code nearest 250 ps (ps) | 250.1 to 251.5 (code 21) | 249.9 to 252.5 (code 31) | 246.0 to 250.0 (code 16) | 237.5 to 262.5 | blocks |
| Group-delay ripple to 1 GHz (%) | 5.9 | 6.3 | 5.8 | at most 10 | blocks |
| Summing-node bandwidth, four slicers on it (GHz) | 1.64 | 1.45 | 1.80 | at least 1.4 at slow (extracted) | blocks and sum_ac |
| Summing-node peaking (dB) | 0.49 | 0.29 | 0.54 | at most 1 (stretch) | blocks and sum_ac |
| Summing node area (um2) | 24 929 | | | | layout, 129.5 by 192.5 um |
| Eye at an estimated 1e-12, 1.5 mV rms noise, 8 ps rms jitter (mVppd) | 134.0 | 85.5 | 134.2 | at least 25 | blocks, model |
| Eye width at an estimated 1e-12 (UI) | 0.72 | 0.66 | 0.74 | at least 0.45 (stretch) | blocks, model |
| TIA output noise, 1 MHz to 10 GHz (mV rms), and the model eye at it (mVppd) | 1.74, 132.0 | 1.70, 83.6 | 1.76, 132.0 | | blocks and model |
| Worst slicer offset after trim, 20 mismatch samples (mV) | 1.41 | | | at most 10 | offset bench, extracted slicer |
| Worst raw slicer offset, same samples (mV); signed mean and standard deviation | 26.8; -2.9, 10.1 | | | printed | offset bench, extracted slicer |
| Logic bench: failed cases, calibration failure flagged, unknown outputs after reset | 0, 1, 0 | | | 0, 1, 0 | logic bench, RTL |
| PRBS7 errors over the 18 dB channel, 127 bits (TIA eye, mVppd) | 0 (74.9) | | | 0 at tt (stretch) | lane_long |
| PRBS7 errors in the short-channel mode over a 6 dB trace, 127 bits (TIA eye, mVppd; energy, pJ/bit) | 0 (306.1; 16.0) | | | 0 at tt (project row) | lane_short |
| Routed logic: worst setup and hold slack, 5% derate, 250 MHz (ns) | | 0.103, 0.073 | 0.437, 0.065 | at least 0 | flow, OpenSTA on the routed block |
| Routed logic: router violations, cells, core area (um2) | 0, 3562, 104 564 | | | 0 violations | flow |

The termination halves the pad signal at x0, so the delay line carries about 0.225 Vppd on long runs, and the Gilbert taps make up the 6 dB with twice the transconductance at the same degeneration factor. The firmware's codes at tt are taps -11, +31, -4, -2, -6, delay code 10 (322 ps), h1 23 steps, SCAN 0 and trims 0, with the sampling phase at 1626 ps; the datasheet (`doc/datasheet.rst`) lists every corner's codes, the block figures and the drawn summing node. Every part of the specification is built, and every unmet row and plan budget is listed in `signoff/pending` with its measured figure. Four blocks are drawn, each by its own script with DRC and LVS clean and capacitance extracted:

| Block | Netlist | Drawn | Its own sign-off |
|---|---|---|---|
| summing node (`summer`) | `circuits/summer.spice`, `gilbert.spice`, `tia.spice` | yes, `layout/summer.py` | `signoff/summer.toml`: `sum_bw_extracted` met (1.45 GHz at slow) |
| slicer | `circuits/slicer.spice` | yes, `layout/slicer.py` | `signoff/slicer.toml`: `slicer_resolve_extracted` missed at tt and slow (369 and 540 ps, pending) |
| tap DAC | `circuits/tap_dac.spice` | yes, `layout/tap_dac.py` | `signoff/tap_dac.toml`: `tap_step_extracted` met (0.63 LSB at slow) |
| delay cell | `circuits/delay_cell.spice` | yes, `layout/delay_cell.py` | `signoff/delay_cell.toml`: `delay_extracted` met (258.9 ps at code 31 at slow) |
| termination, threshold DAC, clock buffer, divider, demultiplexer, bias generator | `circuits/*.spice` | no | |

The lane's benches simulate the extracted summing node, slicers and tap DACs and the other blocks' schematics. The delay cell is drawn and meets its own row extracted, but the lane still simulates its schematic (pending row `delay_cells_in_lane`). The transient is noiseless (ngspice's devices are silent in transient), so the error count covers the 127 bits compared at each corner and proves no low error rate; the 1e-12 figures are the model's estimate with the noise and jitter named.

The plots in `doc/plots/` are the TIA output of the transistor lane at tt (`eye_tia.png`, summer, slicers and tap DACs extracted, drawn by `rxlane.plots.tia_eye`), the model's bathtub at tt (`bathtub_tt.png`) and the firmware's training trace on the model at tt (`training_tt.png`), all three from `make lane` on the circuits of commit 81fb5d7; the drawn blocks' layouts (`summer_layout.png`, `slicer_layout.png`, `tap_dac_layout.png`, `delay_cell_layout.png`, `make layout-plot`); the routed logic (`flow_routed.png`, `make flow-plot`); and the channels' targets and fitted ladders (`channel_loss.png`, `make channel`).

## Commands

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages it imports, builds the firmware, runs the typical-corner lane through `signoff sim` and writes the plots of `doc/plots/`; it exits non-zero while a row of the lane is missed |
| `make check` | what CI runs: installs the Python packages, builds the firmware, the logic (with its lint, synthesis, reset test and self-check) and the four drawn blocks' GDS from source, then runs `signoff run signoff/rxlane.toml` whole (every bench, the flow and two planted faults) on all cores but two (but one below six cores), and beside it on the last two cores (or one) the pytest suite followed by `signoff run` of `signoff/summer.toml`, `signoff/slicer.toml`, `signoff/tap_dac.toml` and `signoff/delay_cell.toml` (the drawn blocks: DRC, LVS, extraction, their benches and four planted faults), whose log it prints when they end; then it prints `signoff/pending` |

`.ci/run` installs gcc and make from Debian's packages where they are missing, checks for the kit, the flow and the tools, and calls `make check`. Under signoff each bench run holds one core and runs one ngspice at a time, so the machine never carries more simulations than it has cores (`CORES` and `DRAWN_CORES` in the Makefile set the split, and one core is refused), and every bench's time-out is at least three times its longest run in a whole CI run (the record of the CI run's load). On 8 cores two whole runs of commit eda0c08, one after the other (clean clone with an empty HOME, 2026-12-21, nothing else of ours running), passed in 43.1 and 54.8 minutes and 236.4 and 296.6 CPU minutes; the second simulated the same work and its figures equal the first's, but every simulation cost about 25% more CPU time on the machine then. The run of the same circuits before the change (commit 4c74206) took 51.4 minutes and 291.3 CPU minutes with up to 26 ngspice at once. A third run, of commit b4d97b1 (the same drawings by the rewritten layout scripts), passed in 58.7 minutes and 313.9 CPU minutes with the second run's figures (three of them differ in the fifth digit). The run of commit 690d02b, which adds the drawn delay cell's configuration and gives the drawn blocks' chain two of the 8 cores, passed in 85.6 minutes and 434.5 CPU minutes. All of them miss the 30 minutes and 200 CPU minutes aimed at (pending row `ci_time`). The run of commit f01fd46 (the same circuits, clean clone with an empty HOME, nothing else of ours running) passed in 33.7 minutes and 170.9 CPU minutes with the same lane energies and TIA eyes as the run of 690d02b, under the CPU minutes aimed at but still past the 30 minutes; the cause of the difference in time was not traced. The sources take a few seconds. The lane's spec phase is the longest, 34.0 and 41.6 minutes: the three 14 dB `lane` benches (17 to 20 minutes each) and the three `blocks` benches start at once, the 20 offset samples follow, and `lane_long`, the flow and `lane_short` (15 to 20 minutes each) start only after the last offset sample and end the phase. Its two planted faults take another 9 to 13 minutes, where `tia_cascode_length` runs the `blocks` bench at all three corners. The drawn blocks' runs end at minute 29 to 35 on their one core, 20 to 25 minutes of that the tap DAC's step bench. On 2 cores the lane's run gets one core beside the drawn blocks' chain, so it would take about its own CPU time, some 200 minutes at the first run's speed, and even shared evenly the work would take at least 118 minutes (236 CPU minutes over two cores) plus the tails of the phases, beyond the 120 minutes a run may take; that was not run.

The project needs these tools on the machine: ngspice, Icarus Verilog, Verilator, Yosys (with `read_slang` built in), OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform), Magic, Netgen and KLayout (which signoff calls for DRC, LVS and extraction), gcc, make, the IHP SG13G2 PDK under `$PDK_ROOT` (with its KLayout PCells), and `signoff`, the sign-off command. `signoff run` compares the locked limits, runs the benches at the typical, slow and fast corners, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of unmet rows. The Python packages are numpy, scipy, scikit-rf, matplotlib, pytest, cocotb (the logic bench), gdstk and klayout (the layout script), all from PyPI.

Other targets: `make layout` (the four drawn blocks' GDS in `build/gds/`), `make layout-plot` (redraws their plots in `doc/plots/`), `make flow` (the logic through the kit's ORFS flow into `build/flow/`), `make flow-plot` (redraws `doc/plots/flow_routed.png` from the last routed block), `make blocks` (block bench at typical), `make lane-long` and `make lane-short` (the lane over the 18 dB channel, and in the short-channel mode over the 6 dB trace, at typical), `make firmware` (the firmware's host program in `build/firmware/`), `make rtl` (lint and synthesis of the logic), `make reset-test` and `make rtl-selftest` (Icarus runs of the logic), `make channel` (refits the channel and redraws its plot), `make tables` (gm/ID tables), `make phase-sweep` (the lane's phase swept by +-100 ps at typical, recorded in `doc/records/`), `make crossed-corners` (every block's characterisation at four crossings of the corners, recorded in `doc/records/`), `make line-pulse` (the delay line's pulse in place at its operating level against its AC, at the slow lane's trained codes), `make line-lag` (the delay line's lag at its operating level against its own AC at every delay code, in a fixture at slow).

## Training firmware

The training firmware (`firmware/train.c`) first starts the offset calibration. It then searches H1, TAP1, TAP0, TAP2, TAP3, TAP4, DELAY and H1 again, one register at a time, and scores each code by a threshold scan of PRBS7 errors. Finally it freezes the best codes, with SCAN left at the centre of the widest error-free run. It trains in the mode that it finds in CONTROL, and in the short-channel mode it skips TAP3 and TAP4, which the register block holds at 0. The firmware reaches the lane only through a read and a write callback. `make firmware` builds the host program `build/firmware/rxfw`, and `build/firmware/rxfw --window 127 --trace` then prints each register access as a line on stdout (`r 0d`, `w 0d fff0`) and reads the answer on stdin. With `--stop-after REGISTER` (H1, TAP0 to TAP4 or DELAY) the search ends after the first pass over that register, and the program reports the status `stopped` with SCAN not centred and the codes not frozen. From Python, `rxlane.firmware.run_firmware(bus)` answers these lines from any object with `read` and `write`. We chose a line protocol over a shared library called through ctypes because of the logic bench. It answers the accesses from a cocotb coroutine, which has to let simulated time pass between a request and its answer, and a blocking C callback can't do that. The same program serves the bit-level model over pipes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `rx_analog.spice` (pads to slicer decisions) and `rx_lane.spice` (with clocking and demultiplexers) are the levels above the leaf cells |
| `rtl/` | the lane logic, one SystemVerilog module a file, `rx_digital` at the top, and the register map as a package |
| `firmware/` | the training firmware in C and its host program |
| `benches/` | ngspice decks: the lane's transient deck, the offset bench, the summing node's AC bench (`sum_ac.sp`), the slicer's resolve deck (`slicer_resolve.sp`) and the tap DAC's step deck (`tap_steps.sp`) |
| `layout/` | one short script a drawn block (`summer.py`, `slicer.py`, `tap_dac.py`, `delay_cell.py`), each holding its block's floorplan as a table and wiring each net by name, on `kit.py` (the layer table, the kit's PCells through KLayout and drawing primitives, shared by every block) |
| `flow/` | the logic's run through the kit's ORFS flow: its script, configuration, SDC and the OpenSTA session of the `flow` bench |
| `channel/` | board channel fit and its generated ladder netlists (the 6, 14 and 18 dB traces) |
| `rxlane/` | bench scripts, measurements, block characterisation, the model with its statistical eye and bit-level mode, and the logic bench |
| `sizing/` | gm/ID and delay table sweeps that the sizes come from |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, review table, records and plots |
| `tests/` | pytest cases; `tests/logic/` the logic's testbenches, `tests/faults/` the planted faults, `tests/cases/` inputs that the project writes |
