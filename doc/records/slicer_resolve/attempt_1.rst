Slicer resolve time at slow, attempt 1: the latch resized
=========================================================

The row ``slicer_resolve_extracted`` asks that the drawn slicer resolve a 1 mV input within 350 ps of its
clock edge at every corner, in the deck ``benches/slicer_resolve.sp``. This file holds one of the attempts
run at the slow corner (ss, 1.14 V, 100 C); the index of the slicer's resolve-time records lists all four
and the outcome. Figures name their run, and "schematic" or "extracted" says what was simulated.

The StrongARM behind the degenerated preamplifier was kept, and its latch devices were resized (L from
0.13 to 0.26 um, widths halved and doubled). A 1 mV input resolved in 510 to 547 ps at slow on the
schematic. The latch's regeneration time constant stayed near 48 ps, and no size was kept.
