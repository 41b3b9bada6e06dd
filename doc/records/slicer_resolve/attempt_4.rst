Slicer resolve time at slow, attempt 4: a double-tail latch
==========================================================

The row ``slicer_resolve_extracted`` asks that the drawn slicer resolve a 1 mV input within 350 ps of its
clock edge at every corner, in the deck ``benches/slicer_resolve.sp``. This file holds one of the attempts
run at the slow corner (ss, 1.14 V, 100 C); the index of the slicer's resolve-time records lists all four
and the outcome. Figures name their run, and "schematic" or "extracted" says what was simulated.

The latch of this attempt is a double-tail latch with a PMOS-tailed second stage (Schinkel et al., "A
Double-Tail Latch-Type Voltage Sense Amplifier with 18ps Setup+Hold Time", ISSCC 2007) behind the same
preamplifier. A 1 mV input resolved in 359.9 ps at slow on the schematic, but repeated bits were decided
wrongly, so it was dropped.

The second stage's PMOS tail runs from an inverted clock made inside the slicer, and NMOS hold devices on
the first stage's falling nodes release the latch outputs. The outputs drive the q pull-downs directly
and the pull-ups through one skewed inverter. Its sizes were searched at slow in scratch copies of the
resolve deck, with kickback under 2.7 mV at every corner. The best gave 359.9, 244.1 and 174.6 ps at
slow, tt and fast (schematic) and decided a +-0.3 mV input.

The alternating input of the resolve deck hides a decision that leans towards the other level. A copy of
the deck with the input +, +, -, - on successive edges showed it. At fast every repeated +-1 mV bit was
decided wrongly, and at tt q moved 317 mV towards the other rail on a repeated bit. The q pull-downs load
the latch outputs differently with q high and q low, and while both outputs rise together that
difference outweighs the input. Driving the pull-downs through an inverter cured the +-1 mV case but
cost 50 ps (384.7 ps at slow with cross-coupled devices added to the first stage), and repeated +-0.3
mV bits were still decided wrongly at slow. The same repeated-bit deck on the StrongARM of attempt 3
(commit 9a1df20) decided every +-1 mV and +-0.3 mV bit correctly at every corner on the schematic, with
q at most 109 mV from its rail on a repeated bit.
