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

Figures from ``signoff sim signoff/rxlane.toml lane --corner CORNER`` on commit 8a6d4c3, with the transmitter
resting at a zero before the first bit (attempt 2 changed that). The same runs on the summer's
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
DC linearity. The row stayed missed at slow, 24.4%.

Attempt 2: the samples compared one by one, and the transmitter's rest level
---------------------------------------------------------------------------

Before the line was changed, the TIA output's samples of the slow and tt lanes above, at their 128
compared instants, were set against the model's samples at the same instants (a scratch fit on each lane
run's waveform, with the model's data at that corner rebuilt from the same circuits by the lane bench's
characterisation). The difference was fitted by least squares to an offset, a gain and a delay, and
then also to a low-pass of the sent symbols:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - mean of TIA less model, mV
     - -6.44
     - -5.00
   * - gain of the TIA samples against the model's
     - 0.961
     - 0.938
   * - delay of the TIA samples against the model's, ps
     - 16.2
     - 28.7
   * - rms of what is left, mV (offset only; with gain and delay; with a 30 ns low-pass of the symbols too)
     - 5.88; 3.91; 2.82
     - 6.83; 3.23; 2.54

The offset followed the low-pass of the symbols, and it came from the transmitter's rest level: the lane
started with the board trace settled to a long run of zeros, whose 53 ns tail the model's 25 ns window
does not hold, and that baseline decayed through the whole compared window (the model's design note, rest
level before the first bit). Against thresholds at +-h1 such an offset costs up to twice itself in eye
height. The transmitter and the model now rest at the common mode, the mean of balanced data, as a running
link does.

The line's own lag at its operating level was then measured at every delay code with a fixture
(``python3 -m rxlane.line_lag slow``, ``make line-lag``): the transmitter, channel, pads, termination,
bias generator and the four cells, each tap input loaded by its wire and 318 fF for its Gilbert lower pair,
a transient of the lane's first 48 bits at full swing fitted with a free gain against the same wave from
each node's own AC. At slow and code 9, x1 to x4 lag their AC by 5.7, 12.2, 20.4 and 29.4 ps (x0 by
1.2 ps) with gains of 0.993 to 0.976; at code 0 by 9.7 to 51.8 ps, at code 31 by 3.5 to 14.4 ps. Weighted
by the trained taps that is about 6 ps at the TIA output, a fifth of the 28.7 ps that the samples show.
Attempt 1's pulse comparison read more (16 ps at x1) because it fitted an isolated pulse without a free
gain after a rest at a zero. The model does not take this lag: at the model's own best phase it would
move the phase by about 6 ps and not its eye height.

With the rest at the common mode, ``signoff sim signoff/rxlane.toml lane --corner CORNER`` on commit
f4f33bd (extracted summer; the lane deck at ngspice's own tolerances with KLU, since reltol=2e-3 and
trtol=10 stopped the fast lane on a too-small step at 56 ns) gives, on the same codes as before:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trained taps, delay code, h1
     - TIA eye, mVppd
     - Model's noiseless eye, mVppd
     - Agreement, %
   * - tt
     - -10 +31 -5 -3 -5, 9, 24
     - 157.4
     - 166.2
     - 5.6
   * - slow
     - -11 +29 0 -6 -3, 9, 22
     - 115.2
     - 133.8
     - 16.1
   * - fast
     - -9 +31 -6 0 -7, 10, 27
     - 171.8
     - 171.8
     - 0.0

Every lane decided all 127 compared bits correctly. The 18 dB lane (``lane_long``, tt) gives 92.6 against
94.5 mVppd (2.1%) and the short-channel lane (``lane_short``, tt) 320.1 against 328.8 mVppd (2.7%), on
the same commit. The same scratch fit on the new lanes leaves a mean difference of -0.33, -0.23 and -0.39 mV,
gains of 0.960, 0.937 and 0.980 and delays of 16.0, 28.4 and 6.6 ps at tt, slow and fast. At fast the
two eyes stay within 1% of each other from 20 ps before to 60 ps after the model's phase.

Outcome: ``model_agreement`` is met at tt, slow and fast. What is left of the difference is a delay of 7 ps
(fast) to 28 ps (slow) of the TIA samples behind the model's, of which the line at its operating level
gives about 6 ps at slow, and a gain 2 to 6% below the model's. Because the TIA eye is flat over about 50 ps at
slow, the model's eye read later would agree closer still (within 2 to 7% from 20 to 60 ps later), and
finding where the rest of that delay comes from (the summer and TIA at their operating level, the slicers'
sampling instant) belongs with the model's timing, which the sampling phase search needs.
