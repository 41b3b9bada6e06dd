Channel fit
===========

Free branch values
------------------
Cause: with every ladder branch free and most of the delay moved into the lossless line, the fit wandered
(values near 1e-18 and 1e84, 17% pulse error), because a short lossy section cannot stay near 50 ohm when
its resistance is far above its inductive reactance.
Fix: the shunt network mirrors the series network around 50 ohm, which leaves eight parameters and a
non-negative least-squares start. The fit takes about 2 s and the pulse error is 0.3%.

Fitting the reflection too
--------------------------
Cause: adding S11 to the fit raised the pulse error to 6 to 9%, because the mirrored ladder is matched and
cannot follow the target's return loss below 300 MHz.
Fix: the fit holds S21 only. With 50 ohm at both ends the return-loss difference does not show in the
pulse.

Shunt conductance
-----------------
Cause: mirroring the DC resistance into the shunt branch put about 250 ohm from each pad to ground and
pulled the common mode down.
Fix: the DC resistance sits in the series branch only.

Loss at 1 GHz
-------------
Cause: five branches fitted up to 5 GHz missed 14 dB by 0.14 dB.
Fix: six branches up to 10 GHz and a term in the fit that holds the 1 GHz loss.

Dielectric model
----------------
Cause: a Djordjevic-Sarkar model with its upper corner at 1 THz drove the high-frequency permittivity
below zero at this loss.
Fix: upper corner at 30 GHz.

Termination length
------------------
Cause: the sheet resistance alone gives 39 ohm for the chosen rppd size, because the heads add about
12 ohm.
Fix: the length is set by an ngspice sweep of the kit model (49.9 ohm at tt).
