Lane integration
================

The lane bench was first closed on behavioural stand-ins of every block (an ideal Bessel ladder for each
delay cell, a multiplying summer, clocked track-and-hold slicers and flip-flops), and each stand-in was
then replaced by its transistor block while the typical lane kept zero errors: termination, clocking and
demultiplexers, bias and delay cells, then summer, tap DACs, slicers and threshold DACs. The stand-ins are
gone from the project.

Fourth delay cell faster than the others
----------------------------------------
Cause: cell 4 drives only tap 4's Gilbert pair, while cells 1 to 3 also drive the next cell's input, so in
place it came out about 22 ps faster (236 ps against 258 ps at code 16) and the spread of the four cells
missed the 250 ps +-5% window.
Fix: a dummy load of one delay-cell input (119 fF a side, cap_cmim) on x4 in ``rx_lane.spice``.

Operating points of the whole lane
----------------------------------
Cause: every operating point of the lane (about 1400 devices) fell back to gmin stepping and took about
15 s, so the 32 in-place delay codes cost over 6 minutes.
Fix: the bench solves the operating point once and gives it to the later runs as ``.nodeset`` lines.
Each further point then converges directly in about 2 s.

Transient cost
--------------
Cause: the first whole transistor lane took 697 s for 88 ns with a 5 ps step limit, far over the CPU
budget of a CI run.
Fix: the step limit is 20 ps (the local truncation error still shortens the steps at every clock and data
edge), which changed the delay-line output by at most 0.4 mV against a 2 ps limit, and the flush after
the compared bits is 12 bits.

Transistors below the linear model (open)
-----------------------------------------
Cause: the first whole lane at tt gave zero errors but a TIA eye of 32 mV against the model's 109 mV. The
model's composition of the block responses matches the lane's own small-signal response within about
2% (an AC run of the lane at the reset codes), while a fit of the transient samples against the model's
gives a slope of 0.64. The large-signal path compresses: the delay cells reach only about -17 dB of IM3
at 0.7 Vppd against a -30 dB budget, and the pads carry about 260 fF of circuit load against a 100 fF
budget.
Fix: not yet. The delay cells need a wider linear range (degenerated pairs at about three times the
current), and the tap 0 and cell 1 inputs need less capacitance.

Delay of powered-down cells
---------------------------
Cause: the first lane in the short-channel mode stopped in its block characterisation, because the
in-place delay of every cell was read from the ratio of neighbouring tap inputs, and with ``en_long`` low
cells 3 and 4 hold their outputs at the common mode, so that ratio has no delay (the measurement refused
a negative group delay at 40 MHz).
Fix: with ``en_long`` low the bench reads the delay and ripple of cells 1 and 2 alone, and the mode's
operating point is compared with the enabled one instead (``short_tia_cm_shift_mv`` and
``short_tap_input_cm_shift_mv``).
