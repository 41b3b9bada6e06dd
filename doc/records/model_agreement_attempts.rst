Model agreement with the line at half swing: recorded attempts
==============================================================

The row ``model_agreement`` holds the model's noiseless eye within 20% of the transistors' at every
corner. With the attenuating termination, the resized taps and the rebiased delay cell, the lane bench on
the extracted summer gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trained taps, delay code, h1
     - TIA eye, mVppd
     - Model's noiseless eye, mVppd
     - Agreement, %
   * - tt
     - -10 +31 -5 -3 -5, 9, 24
     - 142.9
     - 166.2
     - 16.3
   * - slow
     - -11 +29 0 -6 -3, 9, 22
     - 106.2
     - 132.1
     - 24.4
   * - fast
     - -9 +31 -6 0 -7, 10, 27
     - 155.1
     - 172.3
     - 11.1

Figures from ``signoff sim signoff/rxlane.toml lane --corner CORNER`` on commit 8a6d4c3 (the circuits of
the CI run that closes this work give the same codes and figures). The same runs on the summer's
schematic with the delay cell before its rebias gave 12.4, 14.6 and 7.7%
(``python3 -m rxlane.bench lane --local CORNER`` on commit 72f9de6). Slow misses.

Attempt 1: the line's pulse at its operating level
--------------------------------------------------

As the plan's Model section asks, before anything else was changed the delay line's responses were taken
at its operating level. ``python3 -m rxlane.line_pulse RUN`` (``make line-pulse`` for slow) reads the
models, cells and trained codes of a lane run's corner folder, builds the model's data at that corner,
and runs the analog path in place behind the 14 dB channel with an isolated one and a run of eight ones,
each after 24 zeros, once at the transmitter's 0.9 Vppd and once at a fifth of it. Each node's wave is
compared with the same wave composed from the line's AC in place (the model's own data): the ratio of the
pulse peaks, the delay of the transistors' pulse that fits the composed one best, and the ratio of the
long-run levels. Run on the three lane folders of the table above:

.. list-table::
   :header-rows: 1

   * - Node
     - tt, 0.9 Vppd
     - tt, 0.18 Vppd
     - slow, 0.9 Vppd
     - slow, 0.18 Vppd
     - fast, 0.9 Vppd
     - fast, 0.18 Vppd
   * - x1 delay against the AC, ps
     - +16
     - +4
     - +16
     - +4
     - +14
     - +4
   * - x2
     - +36
     - +6
     - +38
     - +6
     - +30
     - +4
   * - x3
     - +58
     - +6
     - +64
     - +6
     - +48
     - +6
   * - x4
     - +80
     - +6
     - +80
     - +6
     - +70
     - +6
   * - TIA output delay against the AC, ps
     - +24
     - +8
     - +36
     - +16
     - +10
     - +0
   * - TIA pulse peak against the AC
     - 0.982
     - 1.004
     - 0.951
     - 0.993
     - 1.016
     - 1.019
   * - TIA long-run level against the AC
     - 0.943
     - 0.965
     - 0.909
     - 0.938
     - 0.975
     - 0.989

At the line's operating level every cell adds 14 to 26 ps to its small-signal delay at the trained code
(9 or 10, 290 to 375 ps a cell, where the cells run at their lowest current), so the pulse at cell 4 lags
the AC composition by 70 to 80 ps. At a fifth of the level the lag is 4 to 6 ps, so the extra delay comes
with the amplitude: the cells slew on a pulse, although their DC transfer is within 2% of linear (the
``blocks`` bench's ``delay_large_signal_pct``). The model's pulse at the TIA output therefore leads the
transistors' by 24 ps at tt and 36 ps at slow, and the model's eye is read at an instant where the
transistor pulse has not reached its peak. Fitting the model's samples to the slow lane's TIA samples over
its 128 compared bits gives the smallest residual with the model 30 ps late (3.4 mV rms against 5.7 mV at
the same instant), and at the model's phase plus 30 to 40 ps the two eyes agree within 4 to 9% at slow
(a scratch fit on the lane run's waveform). The long-run level at the TIA output is also 6 to 9% below the
AC's at full level, which the model does not have.

The comparison also reads the pulses at x0 to x4 about 5% (x0) to 19% (x4) above the AC composition even
at a fifth of the level, where the line is linear. x0 is only the termination behind the channel, so this
part is an offset of the comparison itself (its rest level or the composed pulse's low-frequency end),
which was not tracked down. It does not affect the delays, which are read by fitting.

Outcome: the cause at slow is the line's large-signal delay at the long codes that training picks, not its
DC linearity. The row stays missed at slow with its best figure, 24.4%.

Next steps, not yet taken
-------------------------

Two changes follow from attempt 1. The model can take the line's responses at the operating level (its
pulse from a transient in place at each delay code, in place of the AC), which costs about one analog-path
transient a code and a corner, too much for the CI budget at 32 codes; a transient at the trained code
alone would serve the comparison but not the training. The cell can slew less at the long codes, either
with more current and capacitance for the same delay at low codes or with a tune range that keeps the
current higher (the firmware picks 290 to 375 ps a cell, well above 250 ps).
