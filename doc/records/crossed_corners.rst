Block figures at crossed corners
================================

The locked corners pair slow transistors with slow passives, the low supply and the hot end, and fast
transistors with fast passives, the high supply and the cold end. The specification's range of 1.2 V +-5%
from -20 to 100 C also allows crossings of these. We ran each block's shortest characterisation once at
four of them, outside CI, on schematics with junction areas and estimated wire loads. ``make
crossed-corners`` runs them two corners at a time and writes every figure, with the datasheet's figures of
the locked corners beside them, to the generated record ``doc/records/crossed_corners.txt``. The four
took 27 minutes on two cores (46 CPU minutes) in the run of commit 66d0c94. The tt, slow and fast columns
of that record are still the datasheet's figures of the earlier delay cell and termination, which were
not rerun, and the summer in it is still today's. Its lower pairs are being resized, so its rows will
move when the new summer lands.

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
     - 1041
   * - fast_hot_low
     - ff
     - 1.14
     - 100
     - bcs
     - 558
   * - slow_passives_fast
     - ss
     - 1.14
     - 100
     - bcs
     - 631
   * - fast_passives_slow
     - ff
     - 1.26
     - -20
     - wcs
     - 541

Each block runs in its own bench, as in the ``blocks`` bench: rx_term behind the channel, the summer with
its five tap DACs and four slicers as load, the slicer with its threshold DAC at the summer's output common
mode, and the clock buffers, divider and demultiplexers with the slicers. The delay cell is its own
characterisation at all 32 codes (the next cell and 240 fF a side for the resized Gilbert lower pair and
its wire as load), which also gives bias_gen's tune currents, and the tail check reads Vds and the PSP
saturation voltage of every tail of the cell at all 32 codes in the same fixture
(``rxlane/blocks/saturation.py``). rx_term's bench now carries the circuits on x0 (360 fF a side) rather
than on the pads.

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
   * - rx_term: x0 over the pad signal at 10 MHz
     - 0.500
     - 0.500
     - 0.500
     - 0.500
     - 0.5 by design
   * - rx_term: circuits on x0 seen at each pad at 1 GHz, fF
     - 98.9
     - 81.0
     - 81.0
     - 98.9
     - at most 100 (plan, with the 360 fF stand-in)
   * - delay_cell: codes at 250 ps +-5% with ripple at most 10%
     - 20 to 26
     - 14 to 18
     - 20 to 25
     - 12 to 15
     - at least one (specification)
   * - delay_cell: delay and ripple at the code nearest 250 ps
     - 249.3 ps, 5.7% (code 23)
     - 248.7 ps, 2.5% (code 16)
     - 250.3 ps, 4.2% (code 22)
     - 249.7 ps, 2.9% (code 13)
     -
   * - delay_cell: codes whose DC gain falls below -3 dB
     - none
     - none
     - none
     - none
     -
   * - delay_cell: least tail Vds above Vdsat over the 32 codes, mV (code, device)
     - 9.5 (31, xtail0)
     - 28.0 (0, xtune)
     - 8.4 (31, xtail2a)
     - 83.0 (31, xtail0)
     - at least 0 (plan, every tail in saturation)
   * - delay_cell: delay at codes 0 and 31, ps
     - 495, 223, missed
     - 439, 196, missed
     - 499, 220, missed
     - 403, 185
     - 312.5 and 187.5 (plan, +-25%)
   * - delay_cell: DC gain at that code, dB
     - +0.32, missed
     - -0.27, missed
     - +0.30, missed
     - -0.34, missed
     - 0 +-0.25 (plan)
   * - delay_cell: IM3 at 0.7 Vppd, dB
     - -17.0
     - -21.1
     - -19.6
     - -17.6
     - below -30 at 0.35 Vppd (plan)
   * - bias_gen: tune current at codes 0, 16 and 31, uA
     - 36.0, 93.4, 146.0
     - 40.0, 104.6, 163.2
     - 36.8, 96.1, 150.0
     - 41.6, 108.1, 168.8
     - 36, 100, 160 by design
   * - summer: bandwidth with four slicers, GHz
     - 1.65
     - 1.92
     - 1.74
     - 1.90
     - at least 1.4 (specification)
   * - summer: peaking, dB
     - 0.82
     - 0.24
     - 0.55
     - 0.74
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

The delay cell meets the specification's row at every crossing, with every tail in saturation at every
code. The summing-node bandwidth, the threshold range and the demultiplexer margin hold at every crossing,
and the slicers' offset at code 0 lies within the threshold search's resolution of 0.4 mV at all four.
The delay at code 31 still misses the -25% end of the plan's range at three crossings, and the cell's DC
gain misses the plan's 0 +-0.25 dB by 0.02 to 0.09 dB at all four. IM3 in this record is the committed
measurement at 0.7 Vppd, which the plan no longer uses.

Block by block
--------------

rx_term
~~~~~~~

rx_term works at every crossing. The termination follows the resistor corner alone (45.8 ohm at bcs and
54.0 ohm at wcs), as it does at the locked corners, and no limit of the specification or the plan holds it
to a tolerance. x0 carries exactly half of the pad signal at every corner. With the 360 fF stand-in for
the first delay cell's input and tap 0's resized lower pair on x0, each pad sees 81 to 99 fF of it, inside
the plan's 100 fF by 1 fF at the wcs cap corner. The termination's design note gives the figures at the
locked corners too.

delay_cell
~~~~~~~~~~

The cell works at every crossing. No code's DC gain falls below -3 dB, every tail keeps at least 8.4 mV
above its saturation voltage at all 32 codes (the gm2 tail at port A at code 31 at slow_passives_fast),
and five to seven codes hold 250 ps +-5% with ripple at most 10% at each crossing. The fixture now loads
port B with 240 fF a side for the resized Gilbert lower pair, and C2 and C3 were retrimmed against it.

At fast_hot_low the earlier cell lost its gain from code 18 up (-10 to -37 dB) and missed the
specification's row. Its ports were held at two stacked NMOS diodes, which fell to 0.58 V at ff, 1.14 V
and 100 C, so the tune reference and the source reference's tail sat below their saturation voltage and the
tails ran about 10% above the sources. Port A's loop ran out of range, the port fell to 0.48 V at code 16
and took the gm3a and gm2 tails 91 and 72 mV out of saturation, and at code 18 node C rose to 0.91 V with
its PMOS cascodes 215 mV out of saturation. The new cell holds the ports one pair-replica Vgs above a
resistor drop and has three times wider tails and six times wider sources. It now gives 248.7 ps with 2.5%
ripple at code 16 there, and its least tail margin at that crossing is 28 mV (the tune reference at code 0).

Two of the plan's figures still miss. Code 31 gives 196 to 223 ps at slow_cold, fast_hot_low and
slow_passives_fast against the -25% end of 187.5 ps (185 ps at fast_passives_slow): more tune current at
1.14 V and 100 C would take the tails out of saturation, which keep only 8 to 13 mV at code 31 at the
slow crossings. The DC gain at the code nearest 250 ps spans -0.34 to +0.32 dB, because gm0 and the
terminations sit at different inversion levels (which the large-signal gain needs), the gyrator's loss
moves with temperature, and the fixture's input stays at 0.7 V while the ports follow the resistor corner.
The delay cell's design note gives both in detail. IM3 in the record is still measured at 0.7 Vppd
(-17.0 to -21.1 dB). At the plan's 0.35 Vppd the same two-tone deck gave -31.4, -33.7 and -30.5 dB at tt,
slow and fast in a separate run (not at the crossings).

bias_gen
~~~~~~~~

bias_gen works at every crossing. The tune current rises with every code and lies between 9% below and
16% above its design value of 4 uA x (9 + code), the most at code 0 of fast_passives_slow (41.6 uA against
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
while the quad keeps 50 mV. The summer's bench drives its taps at 0.7 V, and at fast_hot_low the delay cells'
outputs now sit at about 0.68 V (0.55 V with the earlier cell), close to the bench's level. At slow_cold
the tail misses by 1.7 mV. These figures are today's summer, and the resized lower pairs will change them.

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
