Slicer and threshold DAC
========================

Threshold pair off the input common mode
----------------------------------------
Cause: the first threshold pair (1.6/0.5 um, references at 0.85 V) drifted in gain from 0.63 to 0.46
over the range. Its replacement, an exact copy of the input pair on the shared clocked tail, had a gain
of one only when the reference common mode equalled the input's: 1.9 at 0.55 V and 0.76 at 0.75 V.
Fix: a static preamplifier in which each of the four input devices has its own rppd degeneration, so its
transconductance stays near 1/R at any common mode. The threshold over the reference difference is now
0.93 to 1.14 for an input common mode of 0.53 to 0.75 V at every corner.

SR latch on the latch nodes
---------------------------
Cause: a NAND SR latch wired to the StrongARM's latch nodes loaded them differently after each decision,
which gave 17 mV of hysteresis. A NOR latch behind buffers was slow (146 ps from set to q).
Fix: each latch node drives a small inverter, which drives q and qb through a pull-up and a pull-down,
with a weak keeper holding the state through the reset phase.

DAC major-code step
-------------------
Cause: switches of one size gave a 0.25 mV step at code 127 to 128 instead of about 0.9 mV.
Fix: the switches scale with their current sources.

DAC device count
----------------
Cause: decoding each bit with its own NAND logic made about 180 devices and 6 to 9 s a transient.
Fix: the bits steer into a shared node that the sign bit sends to refp or refn (about 70 devices).

Double-tail latch
-----------------
Cause: a double-tail comparator took 415 to 467 ps to resolve 1 mV at tt, slower than the StrongARM,
because its integrator nodes discharged in about 80 ps with little gain.
Fix: none kept. The StrongARM stays behind the preamplifier.

Kickback
--------
Cause: the clocked tail pulled the input pair's sources down by 0.4 V each cycle, and the gate capacitance
coupled 33 to 43 mV onto each input through a few hundred ohm.
Fix: the preamplifier isolates the latch. The single-side kickback is now 5.7 to 11.2 mV, still above
the 5 mV budget, because the latch tail pulls the preamplifier outputs down by about 0.16 V.

Resolve time at the slow corner (open)
--------------------------------------
Cause: at 1.14 V, ss and 100 C both latch nodes hang near the inverter trip point with a regeneration
time constant near 48 ps, so a 1 mV input takes 554 ps against a 350 ps budget. Resizing the latch
stayed at 510 to 547 ps, and the preamplifier's gain of about 0.75 adds nothing to the initial imbalance.
Fix: not found yet. A preamplifier gain of several, or more regeneration current, is the next attempt.

Offset bench stopped in some mismatch samples
---------------------------------------------
Cause: about one sample in four stopped on "timestep too small" at the DAC bias node. While the latch sat
balanced within a few microvolts, the time step grew to 190 ps, the next Newton iterate went far out of
range and the device model returned NaN.
Fix: the offset deck limits the step to 20 ps in the calibration transients and 10 ps in the input
searches. A 20-sample run then had no failure, and 2, 5 and 10 ps steps give the same raw offset.
