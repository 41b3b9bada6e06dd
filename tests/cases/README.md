# Test inputs written by the project

| File | What it holds | Made by |
|---|---|---|
| `lane_data_tt.npz` | the model's block figures at the typical corner (channel and delay line in place at all 32 delay codes, tap weights, summer shape, threshold step, slicer offset, sampling delays), schematic, from one `blocks` run of commit 3c7e2cb | `python3 -m rxlane.bench blocks --local tt --save-data tests/cases/lane_data_tt.npz` (generated; rxlane.model.LaneData.save) |
| `lane_data_short_tt.npz` | the same figures with delay cells 3 and 4 powered down (`en_long` low) over the 6 dB trace, schematic summer, from one `lane_short` run outside signoff on the commit that adds the file | `python3 -m rxlane.bench lane_short --local tt --save-data tests/cases/lane_data_short_tt.npz` (generated; rxlane.model.LaneData.save) |

The logic bench and the model's tests load the stored lane, because an RTL run has no transistor corner and a
new characterisation takes about eight CPU minutes.

Both stored lanes predate the attenuating termination and the resized taps, so they hold the earlier line at full swing; the benches at every corner characterise the circuits as they are.

`layout_kit_pair.spice` is a small hand-written netlist (a pair on a tail in a wrapper subcircuit, with a resistor and a MIM capacitor) that `tests/test_layout_kit.py` reads through `layout/kit.py`.

`tune_design.sp` is a hand-written excerpt of a delay cell deck with its two design-current lines at other values than the real deck's (4 uA and 7 units), which `tests/test_tune_current.py` reads through `rxlane.blocks.tune.design_current`.
