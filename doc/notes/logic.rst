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

Short-channel mode in the register block
----------------------------------------
CONTROL stays an ordinary register. Every write stores ``freeze`` and ``short_channel``, and the two
strobes read 0. Letting writes that carry ``cal_start`` or ``count_start`` leave bits 2 and 3 alone would
make one register behave two ways, and the firmware's count writes would no longer clear ``freeze`` as
they do now. The price is a read-modify-write. The firmware reads CONTROL once when it starts and ORs the
mode into every CONTROL write. A write that drops the bit by mistake leaves the mode, which shows as
``recal`` with ``cal_done`` gone, and the firmware then ends with ``recal`` instead of freezing codes
trained in the other mode.

Entering the mode clears TAP3 and TAP4 instead of masking them. The register, its read-back and the DAC
pins then agree without a second path, and leaving the mode starts the two taps from 0 instead of from
codes trained for another channel. ``en_long`` is registered in ``rx_thresholds`` next to ``tap_dac``, so
the pins never show ``en_long`` low together with a code on TAP3 or TAP4 for a cycle. The logic bench
relies on this, because it builds the lane's codes from the pins and refuses that combination.

A change of mode stops a calibration that is running, because its trims would be taken partly in each
mode. A ``cal_start`` in the same write wins, so that calibration runs wholly in the new mode. ``en_long``
changes one cycle after the write, the calibration waits 4 cycles (16 ns) before it counts its first
decisions, and with every tap at 0 the delay cells reach the TIA only through the residual weight of tap
code 0. How fast the TIA settles when ``en_long`` changes has not been simulated yet. The training flow
sets the mode in a write of its own before the firmware starts, so the firmware's calibration comes later
still.

The model follows the same rules. ``LaneData.en_long`` records whether the block figures were taken with
cells 3 and 4 running (1) or powered down (0), files stored before the field existed load as 1, and the
bit-level lane raises an error when the register block's mode and the figures disagree, rather than count
errors on the wrong data. In the logic bench's ``short_mode`` case the demultiplexer input comes from one
of two noiseless lanes picked by the ``en_long`` pin each cycle, the stored tt lane while it is high and
the stored short-channel lane while it is low, on one PRBS time line. The bench fails when the
short-channel lane is missing or was taken with ``en_long`` high.

Calibration majority at the slow corner
---------------------------------------
Cause: the calibration step's result went through the stream select, the count of ones, the 6-bit sum and
its comparison with 16, and only then through the next trial and the trim registers' write select. On the
kit's slow Liberty (1.08 V, 125 C) with the 5% derate this missed 4 ns by 0.24 ns on the routed block
(``trims`` and ``cal_busy``, first flow run), and neither a denser placement (65% utilisation) nor the
flow's repair recovered it.
Fix: ``rx_offset_cal`` now compares the count so far plus each possible count of the cycle (0 to 4) with 16
alongside the count itself, and works out the next trial for both results, so the result only selects at
the end. The registers and their next values are unchanged, which Yosys proved (``equiv_make``,
``equiv_simple`` and ``equiv_induct`` against the previous module, 104 equivalences), and the reset test
and the self-test pass. In the flow bench of 2026-12-20 the routed slow setup slack became +0.15 ns,
with the threshold sums as the worst paths.
