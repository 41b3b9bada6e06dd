Slicer resolve time at the slow corner: recorded attempts
=========================================================

The row ``slicer_resolve_extracted`` asks that the drawn slicer resolve a 1 mV input within 350 ps of its
clock edge at every corner. The deck ``benches/slicer_resolve.sp`` drives it with the TIA's output
resistance, the threshold DAC's output impedance, the clock through an inverter pair and the retiming
flop's load, and alternates the sign of the input at every edge. The tt and fast corners have been met
on the schematic since the first sizing. Slow (ss, 1.14 V, 100 C) has not. Four attempts are recorded
here. Figures name their run, and "schematic" or "extracted" says what was simulated.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slicer
     - 1 mV resolved at slow, ps
     - Outcome
   * - 1
     - StrongARM behind the degenerated preamplifier, latch devices resized (L 0.13 to 0.26 um, widths
       halved and doubled)
     - 510 to 547 (schematic)
     - the latch's regeneration time constant stayed near 48 ps, no size kept
   * - 2
     - double-tail comparator with NMOS integrator nodes
     - not run; 415 to 467 at tt (schematic)
     - slower than the StrongARM at tt, dropped
   * - 3
     - StrongARM with a cascoded preamplifier at half the resistance, twice the clocked tail and latch
       pair, 2 um resets and stronger output stages (the netlist now committed)
     - 484.6 (schematic), 539.7 (extracted)
     - kept: kickback and the demultiplexer margin are met, the row is not
   * - 4
     - double-tail latch with a PMOS-tailed second stage (Schinkel et al., "A Double-Tail Latch-Type
       Voltage Sense Amplifier with 18ps Setup+Hold Time", ISSCC 2007) behind the same preamplifier
     - 359.9 (schematic)
     - decides repeated bits wrongly, dropped

Attempt 3
---------

The cascode keeps the preamplifier's drains still when the latch's tail pulls op and on down by about
0.3 V, so the kickback at each input fell from 9 to 18 mV to 1.7 to 2.4 mV in the resolve deck. The
doubled tail and pair gained about 35 ps at slow, and the stronger buffers and drivers gained back what
their wiring costs. With the preamplifier as before (4 kohm degeneration, 5 kohm loads) this gave 530.9
ps at slow on the schematic and 545.0 ps drawn (commit 404cc69, layout of commit aac0040). That drawing
decided repeated +-0.5 mV bits wrongly at slow, because the previous decision's kick on op and on
faded too slowly through the 5 kohm loads. Halving the preamplifier's resistances at the same widths
gave 484.6 ps on the schematic and 539.7 ps drawn (commit 9a1df20, layout of commit 8a7aa34), and the
drawn slicer then decided repeated +-0.5 mV bits correctly at every corner. Halving the resistances
and doubling the widths as well gave 493.7 ps, but twice the input load, which took the summing node's
bandwidth at slow from 1.77 to 1.50 GHz on the schematic.

The limit of the structure shows with a large input. In scratch copies of the resolve deck at slow on
the cascoded netlist with the 4 kohm degeneration (schematic), +-50 mV at the input resolved in 345.8
ps, +-5 mV in 442.4 ps and +-1 mV in 531.0 ps. Even a decision that needs no regeneration therefore
takes the whole 350 ps. At slow the latch's input pair has its gate at about 0.5 V while the tail
pulls, the latch nodes pass through about 0.53 V, where both kinds of device are barely on, and each
of the two buffer stages takes about 45 ps. The remaining 185 ps for 1 mV is regeneration from the
small initial imbalance, about ln(50) time constants of 48 ps.

Attempt 4
---------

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

Outcome
-------

The row stays unmet and pending with the figures of attempt 3: 369.1 ps at tt and 539.7 ps at slow,
extracted (253.3 ps at fast meets it). The
StrongARM's own large-signal delay at slow is about 350 ps on the schematic, so the row needs a faster
latch structure, not sizing. Kickback (at most 3.0 mV in the blocks bench of the CI run of commit 81fb5d7, slicer extracted) and the
demultiplexer margin at slow (158.2 ps with +-10 mV decisions, ``python3 -m rxlane.blocks.clocking slow
--input-mv 10``, schematic) are met.
