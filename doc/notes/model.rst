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

Agreement lost at tt and fast with the drawn summing node (open)
----------------------------------------------------------------
Cause: with the extracted summer in the lane, the model's noiseless eye sits 25.0% above the transistor
lane's TIA eye at tt and 35.5% at fast, where it sat 17.4% and 19.8% above it on the schematic with
estimated wire loads. The TIA eye at fast fell from 148.6 to 127.1 mVppd while the model's stayed near
170 mVppd. Lane runs on the extracted summer with C3 of the delay cell at 10.6, 10.9 and 11.2 um gave
25.0, 23.1 and 16.7% at tt and 35.5, 29.8 and 52.9% at fast (``signoff sim signoff/rxlane.toml lane``,
2026-12-20), so the figure follows the codes that training lands on more than any one size. The model
is composed from small-signal block responses, and the delay cells' gain moves with amplitude at full
swing.
Fix: none in this design. C3 stays at 10.6 um for the ripple row, and the row waits for the delay line's
new architecture.
