Slicer resolve time at slow, attempt 3: the cascoded preamplifier
=================================================================

The row ``slicer_resolve_extracted`` asks that the drawn slicer resolve a 1 mV input within 350 ps of its
clock edge at every corner, in the deck ``benches/slicer_resolve.sp``. This file holds one of the attempts
run at the slow corner (ss, 1.14 V, 100 C); the index of the slicer's resolve-time records lists all four
and the outcome. Figures name their run, and "schematic" or "extracted" says what was simulated.

The slicer of this attempt is the netlist now committed: a StrongARM with a cascoded preamplifier at half
the resistance, twice the clocked tail and latch pair, 2 um resets and stronger output stages. A 1 mV
input resolved in 484.6 ps at slow on the schematic and 539.7 ps extracted. It was kept, because kickback
and the demultiplexer margin are met; the row is not.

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
