Slicer resolve time at the slow corner: recorded attempts
=========================================================

The row ``slicer_resolve_extracted`` asks that the drawn slicer resolve a 1 mV input within 350 ps of its
clock edge at every corner. The deck ``benches/slicer_resolve.sp`` drives it with the TIA's output
resistance, the threshold DAC's output impedance, the clock through an inverter pair and the retiming
flop's load, and alternates the sign of the input at every edge. The tt and fast corners have been met
on the schematic since the first sizing. Slow (ss, 1.14 V, 100 C) has not. Four attempts are listed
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

Attempts 1, 3 and 4 were run at slow, and each has a record of its own beside this index ("Slicer
resolve time at slow, attempt 1", "attempt 3" and "attempt 4"), which the locked row names as its records
of attempts out of reach. Attempt 2 was run at tt only and has no record of its own.

Outcome
-------

The row stays unmet and pending with the figures of attempt 3: 369.1 ps at tt and 539.7 ps at slow,
extracted (253.3 ps at fast meets it). The
StrongARM's own large-signal delay at slow is about 350 ps on the schematic, so the row needs a faster
latch structure, not sizing. Kickback (at most 3.0 mV in the blocks bench of the CI run of commit 81fb5d7, slicer extracted) and the
demultiplexer margin at slow (158.2 ps with +-10 mV decisions, ``python3 -m rxlane.blocks.clocking slow
--input-mv 10``, schematic) are met.
