First-cut model
===============

DC from the lowest frequency point
----------------------------------
Cause: taking the DC value as the magnitude of the 10 MHz point left a small baseline under every pulse,
which built up to 0.2 mV over a long resting line behind a 150 MHz pole.
Fix: the DC value is extrapolated from the two lowest points (a + b f^2), with the sign of the lowest
point's real part.

Delay-code test
---------------
Cause: a test expected the nominal delay code to score best at a fixed phase, but longer cells also move
the main cursor, so code 31 scored higher.
Fix: the test asks for a clear score difference between codes, and for exact ties where the cells do not
depend on the code.

Agreement lost at tt and fast with the drawn summing node (closed)
------------------------------------------------------------------
Cause: with the extracted summer in the lane, the model's noiseless eye sat 25.0% above the transistor
lane's TIA eye at tt and 35.5% at fast, where it sat 17.4% and 19.8% above it on the schematic with
estimated wire loads. Lane runs on the extracted summer with C3 of the delay cell at 10.6, 10.9 and 11.2 um
gave 25.0, 23.1 and 16.7% at tt and 35.5, 29.8 and 52.9% at fast (``signoff sim signoff/rxlane.toml lane``,
2026-12-20). The delay cells' gain moved with amplitude at the pad's full swing.
Fix: the line runs at half swing behind the attenuating termination, with linear taps (the record of the
model-agreement attempts). The rest of the gap was the rest level below.

Rest level before the first bit
-------------------------------
Cause: the lane bench's transmitter rested at a zero before the first bit, so the transient started with
the board trace settled to a long run of zeros. The trace has a slow tail (its slowest dielectric section has a
53 ns time constant, and x0 sits 17% higher at DC than the model's DC point, which is extrapolated from
40 and 80 MHz), longer than the model's 25 ns window and its
38-bit memory, so the model's pulse does not hold it. In the transistor lane the baseline from that start
decayed through the whole compared window: x0 sat 14 mV below the model's composition at the first bit
and still 7 mV below it 25 ns later (``python3 -m rxlane.line_lag`` fixture at slow, code 9), and the
TIA output's samples sat 5.0 mV (slow) and 6.4 mV (tt) below the model's on average over the 128
compared bits. Against thresholds at +-h1 that offset costs up to twice itself in eye height.
Fix: the transmitter and the model rest at the common mode, the mean of balanced data, where a running
link holds the trace's slow memory. The mean difference fell to -0.2 and -0.3 mV and the TIA eye rose
from 106.2 to 115.3 mVppd at slow on the same codes (``signoff sim signoff/rxlane.toml lane``, commit
db5d718). The model still does not hold the trace's slow tail: a long run after an idle line would show
a baseline that it misses.
