Lane logic design notes
=======================

Checker run length in one cycle
-------------------------------
Cause: the first PRBS7 checker counted its runs of correct predictions and of zeros bit by bit over the
eight bits of a cycle, about 70 gate levels in series, which would not close 4 ns at the slow corner.
Fix: each cycle's leading and trailing run lengths are computed in parallel and joined to the running
count, so the depth no longer grows with the bits of a cycle. The checker was compared with a bit-by-bit
reference over 3129 random windows with no difference.

Calibration is not quiet on the model
-------------------------------------
Cause: the tap DACs of the stored tt block figures keep a weight of 0.0021 at code 0, so about 1.7 mV of
data is left on the TIA output while calibration holds every tap at zero. The last step of the successive
approximation then depends on where its 32 decisions start, and the model and the RTL can differ by one
trim step.
Fix: none needed in the logic. The logic bench's cal_fail case accepts one step of difference and says
why; the training case's trims are 0 from every start cycle.
