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
