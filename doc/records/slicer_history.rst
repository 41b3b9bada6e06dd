Slicer: resizes and earlier drawings
====================================

This record keeps the slicer's resize and the figures of its earlier netlists and drawings, moved from
the slicer's design note. The design note gives the block as it stands.

Slicer resize
-------------

The slicer is a static preamplifier, which adds the threshold DAC's difference to the input, in front
of a StrongARM latch whose nodes drive q and qb through buffers. The last resize was made for the
kickback, the decision's memory and the speed at slow. We put a cascode on the preamplifier's drains,
its gate at six sevenths of vdd from a divider with a MOS capacitor to hold it, and halved the
preamplifier's load and degeneration resistances (2.5 and 2 kohm) at the same device sizes, which
keeps its gain and headroom at about 1.6 times the current and lets the previous decision's kick on
op and on fade in half the time. The latch's clocked tail (16 um) and input pair (12 um) doubled. The
resets went from 1 to 2 um so the latch nodes are restored within the reset phase even with their
wiring, and the buffers, inverters and drivers doubled because their wiring, not their gates, set
their delay.

Figures from the resolve deck (``benches/slicer_resolve.sp``, schematic) before (commit 51dd412) and
after (commit 9a1df20), the supply current averaged over three clock periods, and the input
capacitance at 1 GHz (scratch AC runs at slow):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - 1 mV resolved before, ps
     - 356.3
     - 550.9
     - 243.7
   * - 1 mV resolved after, ps
     - 326.9
     - 484.6
     - 228.2
   * - supply current before, uA
     - 297.0
     - 280.1
     - 323.9
   * - supply current after, uA
     - 493.6
     - 463.2
     - 545.6

The four slicers draw 0.79 mA more at tt, about 0.5 pJ/bit at 2 Gb/s (the slow lane's energy went
from 15.5 to 15.8 pJ/bit). The input load went from 10.5 to 12.0 fF a side. Twice the preamplifier's
widths as well would have given 20.2 fF and took the summing node's bandwidth at slow from 1.77 to
1.50 GHz on the schematic, so the widths stay. The kickback fell from 5.1 to 13.9 mV to 2.0, 1.3 and 3.0 mV
at tt, slow and fast (blocks bench of the CI run of commit 81fb5d7, slicer extracted), and the demultiplexer's setup margin at slow with +-10 mV
decisions rose from 137 to 158 ps (``python3 -m rxlane.blocks.clocking slow --input-mv 10``,
schematic). The threshold gain (threshold over the reference difference) stays within 0.96 to 1.11 for
an input common mode of 0.55 to 0.75 V at the three corners (DC sweeps of the preamplifier, scratch).

Earlier drawings
----------------

The script of commit 8a7aa34 drew the same rows as the slicer's layout does now, but found them
itself: it paired every device with its mirror image, starting from the port pairs (inp/inn,
refp/refn, q/qb) and working inward through the netlist, ordered the tracks and placed the trunks
and straps. The present script writes those decisions down as tables and draws the same shapes.

The nets carried the wiring below, each side summed over every coupling in the extracted netlist. The
first column is the drawing of commit 080f41a on the netlist before the cascode, and the second is the
generic placement of the script on the netlist of commit 404cc69. The third is the drawing of commit
8a7aa34 on the netlist of commit 9a1df20, which the drawing of today repeats.

.. list-table::
   :header-rows: 1

   * - Net (each side)
     - Old drawing, fF
     - Generic placement, fF
     - Commit 8a7aa34, fF
   * - latn, latp
     - 7.0
     - 7.6
     - 7.1
   * - setn, setp
     - 5.7
     - 7.2
     - 5.1
   * - setnb, setpb
     - 4.2
     - 6.4
     - 3.1
   * - q, qb
     - 7.4
     - 10.2
     - 7.5
   * - dn, dp
     - 6.9
     - 7.9
     - 7.9
   * - op, on
     - 17.5
     - 21.4
     - 21.4
   * - cp, cn
     - none
     - 17.1
     - 10.4
   * - ck
     - 8.6
     - 9.6
     - 8.2
   * - tail
     - 6.5
     - 9.3
     - 9.1

The figures of the cascoded netlist before its preamplifier's resistors were halved (commit 404cc69,
drawn at commit aac0040), from the resolve deck, against those of commit 9a1df20:

.. list-table::
   :header-rows: 1

   * - resolve_ps
     - tt
     - slow
     - fast
   * - schematic, commit 404cc69
     - 360.7
     - 530.9
     - 251.7
   * - extracted, commit 404cc69
     - 363.5
     - 545.0
     - 254.6
   * - schematic, commit 9a1df20
     - 326.9
     - 484.6
     - 228.2
   * - extracted, commit 9a1df20 (layout of commit 8a7aa34)
     - 369.1
     - 539.7
     - 253.3

The drawing adds 25 to 55 ps to the netlist of commit 9a1df20, against 3 to 14 ps for the netlist
before it and about 90 ps for the old drawing on the old netlist. The drawing of commit aac0040 on the
netlist of commit 404cc69, whose preamplifier had twice the resistance, decided repeated +-0.5 mV bits
wrongly at slow, and in the lane's clocking search at slow its decisions changed back and forth over
25 ps of input timing.

Resolve deck against the blocks bench
-------------------------------------

On the netlist before the cascode (commit bcae612) the deck agreed with the blocks bench on the
schematic at slow. ``rxlane.blocks.slicer.dynamics``, the blocks bench's own measurement, with the
input centred on 0 V (the symmetric schematic's threshold) at the TIA's slow common mode of 0.636 V,
gave 551.6 and 532.6 ps for the +1 mV and -1 mV edges, against the deck's 550.9 and 532.7 ps. The
blocks bench itself (``rxlane.blocks.slicer.characterise`` at slow) reported 557.6 ps, because its
threshold search ends 0.39 mV from the true threshold (its last bracket is 0.78 mV wide), which
leaves one edge only 0.61 mV of input. Without the DAC's output capacitance the deck was 6 ps faster
at slow, and with the clock straight from its source 8 ps faster.
