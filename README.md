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

RESULTS_TABLE

Each figure names the bench and corner that made it and whether it comes from the model or the schematic. No layout is drawn yet, so no figure is extracted. The transient is noiseless (ngspice's devices are silent in transient), so the error count covers the stated number of bits and proves no low error rate.

## Commands

| Command | What it does |
|---|---|
| `make lane` | runs the typical-corner lane through `signoff sim` and writes `doc/plots/eye_tia.png` |
| `make check` | what CI runs: the pytest suite, then `signoff run signoff/rxlane.toml` whole, then prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) and calls `make check`.

The project needs these tools on the machine: ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` compares the locked limits, runs the benches at the typical, slow and fast corners, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of unmet rows and of parts not built yet.

Other targets: `make blocks` (block bench at typical), `make channel` (refits the channel and redraws its plot), `make tables` (gm/ID tables), `make phase-sweep` (the lane's phase swept by +-100 ps at typical, recorded in `doc/records/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `rx_lane.spice` is the level above the leaf cells |
| `channel/` | board channel fit and its generated ladder netlists |
| `rxlane/` | benches, measurements, block characterisation and the first-cut model |
| `sizing/` | gm/ID and delay table sweeps that the sizes come from |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, review table and plots |
| `tests/` | pytest cases; `tests/cases/` holds inputs that the project writes |
