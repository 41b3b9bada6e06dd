# skyward-taps

Receive lane IP for a 2 Gb/s NRZ host link in IHP SG13G2, at transistor level on 1.2 V `sg13_lv` devices. It takes the pads of a 12 cm board trace (14 dB at 1 GHz) to four deserialised slicer streams at 250 MHz. The equaliser is an inductorless five-tap T/2 continuous-time transversal filter: four third-order OTA-C delay cells of 250 ps, with active-inductor emulation and gm-load terminations, and five Gilbert-cell taps summed into an M3/R1 transimpedance load. Two half-rate pairs of StrongARM slicers follow, with the first DFE tap unrolled through their threshold DACs, and CMOS 1:4 demultiplexers.

```
 pad p/n ── rx_term ─┬─ delay_cell ─┬─ delay_cell ─┬─ delay_cell ─┬─ delay_cell ─┐
                    x0             x1             x2             x3             x4
                     └──────────── summer: five Gilbert taps, M3/R1 TIA ──────────┘
                          w0..w4 from five tap_dac                 │ TIA output
                    slicer e+h1    slicer e-h1    slicer o+h1    slicer o-h1    thresholds from thr_dac
                      │ ck0           │ ck0           │ ck180         │ ck180     (clk_buf each phase)
                    demux4         demux4          demux4         demux4       1:4 to ck250 (clk_div)
```

## Results

The figures below come from one `signoff run signoff/rxlane.toml` of commit ee9e771 (2026-12-19), on schematics with junction areas and estimated wire loads. The lane rows are the transistor lane, the model rows the first-cut model at the same corner.

| Figure | tt | slow | fast | Specification | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 127 bits compared | 0 | 0 | 0 | 0 | lane, schematic |
| TIA eye against +-h1 (mVppd) | 95.1 | 78.4 | 92.1 | at least 60 at slow (extracted) | lane, schematic |
| Noiseless eye, model (mVppd) | 121.5 | 108.0 | 130.7 | | lane, model |
| Model against transistors (%) | 27.7 | 37.8 | 41.9 | at most 20, missed | lane, model and schematic |
| Energy (pJ/bit), clock buffers included | 14.4 | 11.4 | 15.8 | at most 36 at tt | lane, schematic |
| Delay of the four cells at the code nearest 250 ps (ps) | 251.0 to 252.0 (code 19) | 249.0 to 251.2 (code 28) | 246.8 to 250.9 (code 14) | 237.5 to 262.5 | blocks, schematic |
| Group-delay ripple to 1 GHz (%) | 9.4 | 9.7 | 8.3 | at most 10 | blocks, schematic |
| Summing-node bandwidth, four slicers on it (GHz) | 1.82 | 1.58 | 2.04 | at least 1.4 at slow (extracted) | blocks, schematic |
| Summing-node peaking (dB) | 0.68 | 0.42 | 0.83 | at most 1 (stretch) | blocks, schematic |
| Model eye at an estimated 1e-12 | not built | not built | not built | at least 25 mVppd | model |
| Slicer offset after trim | not built | | | at most 10 mV | offset bench |

The trained codes, delay code and sampling phase come from the first-cut model's search at each corner (at tt: taps -7, +24, +2, 0, -7, delay code 10, h1 22 steps, phase 1626 ps). Every unmet row and every part not built yet is listed in `signoff/pending`, and the datasheet (`doc/datasheet.rst`) holds the block figures.

The plots are `doc/plots/eye_tia.png`, the TIA output of the transistor lane at tt made by `make lane` (schematic, same codes and phase as the table), and `doc/plots/channel_loss.png`, the channel's target and fitted ladder made by `make channel`. No layout is drawn yet, so no figure is extracted. The transient is noiseless (ngspice's devices are silent in transient), so the error count covers the 127 bits compared at each corner and proves no low error rate.

## Commands

| Command | What it does |
|---|---|
| `make lane` | runs the typical-corner lane through `signoff sim` and writes `doc/plots/eye_tia.png`; it exits non-zero while a row of the lane is missed |
| `make check` | what CI runs: the pytest suite, then `signoff run signoff/rxlane.toml` whole, then prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) and calls `make check`. On 8 cores the whole run took 21 minutes (clean clone, 2026-12-19): each `blocks` bench about 8 minutes and each `lane` bench about 17 to 18, as the six run side by side.

The project needs these tools on the machine: ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` compares the locked limits, runs the benches at the typical, slow and fast corners, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of unmet rows and of parts not built yet.

Other targets: `make blocks` (block bench at typical), `make channel` (refits the channel and redraws its plot), `make tables` (gm/ID tables), `make phase-sweep` (the lane's phase swept by +-100 ps at typical, recorded in `doc/records/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `rx_analog.spice` (pads to slicer decisions) and `rx_lane.spice` (with clocking and demultiplexers) are the levels above the leaf cells |
| `channel/` | board channel fit and its generated ladder netlists |
| `rxlane/` | benches, measurements, block characterisation and the first-cut model |
| `sizing/` | gm/ID and delay table sweeps that the sizes come from |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, review table and plots |
| `tests/` | pytest cases; `tests/cases/` holds inputs that the project writes |
