Block figures at crossed corners
================================

The locked corners pair slow transistors with slow passives, the low supply and the hot end, and fast
transistors with fast passives, the high supply and the cold end. The specification's range of 1.2 V +-5%
from -20 to 100 C also allows crossings of these. We ran each block's shortest characterisation once at
four of them, outside CI, on schematics with junction areas and estimated wire loads. ``make
crossed-corners`` runs them two corners at a time and writes every figure, with the datasheet's figures of
the locked corners beside them, to the generated record ``doc/records/crossed_corners.txt``. The four
took 26 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
     - CPU time, s
   * - slow_cold
     - ss
     - 1.14
     - -20
     - wcs
     - 961
   * - fast_hot_low
     - ff
     - 1.14
     - 100
     - bcs
     - 575
   * - slow_passives_fast
     - ss
     - 1.14
     - 100
     - bcs
     - 568
   * - fast_passives_slow
     - ff
     - 1.26
     - -20
     - wcs
     - 568

Each block runs in its own bench, as in the ``blocks`` bench: rx_term behind the channel, the summer with
its five tap DACs and four slicers as load, the slicer with its threshold DAC at the summer's output common
mode, and the clock buffers, divider and demultiplexers with the slicers. The delay cell is its own
characterisation at all 32 codes (the next cell and a Gilbert pair as load), which also gives bias_gen's
tune currents. It took 94 CPU seconds at slow_cold against 129 for the sweep of the four cells in place,
and the in-place sweep, run once at slow_cold as a check, gave 250.0 to 251.2 ps at code 22 where the
cell's own fixture gives 251.0 ps.

Results
-------

.. list-table::
   :header-rows: 1

   * - Block and figure
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Limit
   * - rx_term: termination per side, ohm
     - 54.0
     - 45.8
     - 45.8
     - 54.0
     - 50 (specification, no tolerance)
   * - delay_cell: codes at 250 ps +-5% with ripple at most 10%
     - 20 to 25
     - 29 only, missed
     - 21 to 26
     - 15 to 18
     - at least one (specification)
   * - delay_cell: delay and ripple at the code nearest 250 ps
     - 251.0 ps, 9.5% (code 22)
     - 256.3 ps, 10.7% (code 17)
     - 249.5 ps, 9.6% (code 23)
     - 248.2 ps, 8.5% (code 17)
     -
   * - delay_cell: codes whose DC gain falls below -3 dB
     - none
     - 18 to 28, 30, 31
     - none
     - none
     -
   * - delay_cell: delay at codes 0 and 31, ps
     - 522, 218
     - 527, 284
     - 538, 222
     - 478, 191
     - 312.5 and 187.5 (plan, +-25%)
   * - delay_cell: DC gain at that code, dB
     - -0.43, missed
     - -1.23, missed
     - -0.10
     - +0.08
     - 0 +-0.25 (plan)
   * - delay_cell: IM3 at 0.7 Vppd, dB
     - -15.7
     - -10.6
     - -18.2
     - -17.1
     - below -30 (plan)
   * - bias_gen: tune current at codes 0, 16 and 31, uA
     - 35.8, 92.8, 144.8
     - 39.8, 103.9, 161.7
     - 36.6, 95.5, 148.7
     - 41.4, 107.5, 167.8
     - 36, 100, 160 by design
   * - summer: bandwidth with four slicers, GHz
     - 1.63
     - 1.91
     - 1.73
     - 1.88
     - at least 1.4 (specification)
   * - summer: peaking, dB
     - 0.81
     - 0.24
     - 0.54
     - 0.73
     - at most 1 (plan)
   * - summer: Gilbert stack headroom above saturation, mV
     - 48.3 (tail), missed
     - -22.1 (lower pair), missed
     - 20.1 (lower pair), missed
     - 132.1
     - at least 50 (plan)
   * - summer: full-scale tap gain
     - 1.56
     - 1.29
     - 1.28
     - 1.66
     - about 1.5 (plan)
   * - summer: TIA output common mode, V
     - 0.60
     - 0.71
     - 0.66
     - 0.60
     - 0.55 to 0.75 (plan)
   * - slicer: threshold step, mV
     - 1.09
     - 0.97
     - 0.85
     - 1.11
     - 1 +-20% (plan)
   * - slicer: threshold range, smaller side, mV
     - 277
     - 247
     - 218
     - 283
     - 100 (specification, h1 up to 60 mV plus 40), about 185 (plan)
   * - slicer: resolve time for 1 mV, ps
     - 595, missed
     - 399, missed
     - 536, missed
     - 268
     - 350 (plan, at slow)
   * - slicer: kickback, single side, mV
     - 6.8, missed
     - 7.6, missed
     - 5.6, missed
     - 12.0, missed
     - 5 (plan)
   * - clocking: demultiplexer setup and hold margin, ps
     - 162
     - 241
     - 163
     - 181
     - at least 150 (plan)
   * - clocking: sampling delay ck0 / ck180, ps
     - 51.7 / 39.5
     - 29.7 / 23.0
     - 64.7 / 63.5
     - -2.8 / -8.0
     -
   * - clocking: demultiplexer outputs after the ck180 source edge, ps
     - 772 to 777
     - 501 to 502
     - 772 to 775
     - 412
     -

The summing-node bandwidth, the threshold range and the demultiplexer margin hold at every crossing. The
slicers' offset at code 0 lies within the threshold search's resolution of 0.4 mV at all four. The
delay at code 31 misses the -25% end of the plan's range at every crossing, as it does at the locked tt
(204 ps) and slow (240 ps) corners, and IM3 misses by 12 to 19 dB, as at every locked corner.

Block by block
--------------

rx_term
~~~~~~~

rx_term works at every crossing. The termination follows the resistor corner alone (45.8 ohm at bcs and
54.0 ohm at wcs), as it does at the locked corners, and no limit of the specification or the plan holds it
to a tolerance.

delay_cell
~~~~~~~~~~

At fast_hot_low the cell stops working from code 18 up. Its DC gain drops from -1.23 dB at code 17 to
between -9.8 and -37 dB, except at code 29, which lands on another operating point with the ports near
0.63 V and gives 242.8 ps with 4.3% ripple. That one code is the only one that meets the specification's
row, between collapsed neighbours, so we count the row as missed there. On the working codes the nearest
to 250 ps is code 17 (256.3 ps), whose ripple of 10.7% misses, and code 16 gives 264.0 ps. Operating
points of the cell's fixture at codes 16, 17, 18, 20 and 29, run once at this corner, show the cause. At
code 16 the tails of gm2 at port A and of gm3a already sit 72 and 91 mV below saturation, because the
port common mode falls as the tune current rises (port A at 0.48 V at code 16 and 0.46 V at code 17). At
code 18 port A drops to 0.40 V, the gyrator node C jumps from 0.68 to 0.91 V (0.95 V at code 20) and its
PMOS cascodes leave saturation by 215 mV. The ports' common mode must stay high enough to keep every tail
in saturation at ff, 100 C and 1.14 V up to code 31 (the gm3a tails lack 91 mV at code 16 and 136 mV at
code 18), and node C's loop must hold over the whole tune range. Then no code's DC gain falls below -3 dB,
and a code near 17 can meet the row.

At slow_cold and fast_hot_low the DC gain misses the plan's 0 +-0.25 dB (-0.43 and -1.23 dB). The sweep in
place at slow_cold reads -0.44 dB for the first cell and +0.09 dB for the three after it, so the loss sits
in the cell driven from the pads. gm0 must rise against gm2 by about 0.2 dB at ss and -20 C.

bias_gen
~~~~~~~~

bias_gen works at every crossing. The tune current rises with every code and lies between 10% below and
15% above its design value of 4 uA x (9 + code), the most at code 0 of fast_passives_slow (41.4 uA against
36 uA).

summer and tap_dac
~~~~~~~~~~~~~~~~~~

The Gilbert stack misses the plan's 50 mV of headroom at three crossings, and at fast_hot_low the lower
pair of tap 0 is in triode at the full negative code (-22.1 mV). The plan states the budget at the slow
corner, where it is met with 51.1 mV, but the crossings show that it depends on the passives. The quad
source level is set by tap_dac's replica, whose source resistor is an rppd of about 4.5 kohm. Operating
points of the summer's bench at full positive codes, run once at each corner, give these levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica source, V
     - Quad sources, V
     - Lower-pair sources, V
     - Lower pair above saturation, mV
     - Quad above saturation, mV
   * - slow
     - 0.446
     - 0.423
     - 0.210
     - 60
     - 59
   * - slow_passives_fast
     - 0.393
     - 0.380
     - 0.207
     - 20
     - 104
   * - fast_hot_low
     - 0.451
     - 0.440
     - 0.293
     - -22
     - 131

At slow_passives_fast the resistor at bcs drops the quad sources by 43 mV, and the lower pair loses 40 mV
of its margin. At fast_hot_low the replica holds its level, but the lower pair's sources sit 83 mV higher
than at slow, because its Vgs is small at ff and 100 C with the bench's 0.7 V input common mode. The quad
keeps 104 and 131 mV there, so the stack has the room and only its split is wrong. The quad source level
must follow the lower pair (a replica of the lower pair at the input common mode in place of the resistor),
which must give the lower pair at least 30 mV more at slow_passives_fast and 72 mV more at fast_hot_low
while the quad keeps 50 mV. The summer's bench drives its taps at 0.7 V, and at fast_hot_low the delay
cells' outputs sit lower (0.55 V at code 16 in the cell's fixture), which in the lane moves the margin from
the lower pair towards the tail. At slow_cold the tail misses by 1.7 mV.

The full-scale gain follows R1 with the resistor corner, from 1.28 at bcs to 1.66 at wcs, which moves the
main cursor by 11 to 14% against tt. The plan gives no tolerance, so we record it without a miss.

slicer and thr_dac
~~~~~~~~~~~~~~~~~~

The slicer decides at every edge at every crossing, and its threshold step and range hold. It needs 595 ps
to resolve 1 mV at slow_cold and 536 ps at slow_passives_fast against the plan's 350 ps, which the locked
slow corner also misses (571 ps), and 399 ps at fast_hot_low. In the threshold searches, three decisions
at slow_cold and one at slow_passives_fast were still between the logic levels a cycle after their clock
edge. Regeneration must
be about 1.7 times faster at 1.14 V and -20 C to meet 350 ps. Kickback misses the plan's 5 mV at every
crossing, up to 12.0 mV at fast_passives_slow (13.4 mV at the locked fast corner), so the input pair's
coupling to the TIA output must fall by 2.4 times at the fast transistors.

clk_buf, clk_div and demux4
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clocking works at every crossing. The demultiplexer margin is smallest at slow_cold (162 ps), 12 ps
above the plan's 150 ps, as at the locked slow corner (161 ps). At fast_passives_slow the slicers sample
3 to 8 ps before the bench clock source crosses half the supply, and the model takes that figure as it is.
