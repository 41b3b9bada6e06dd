Block figures at crossed corners
================================

The locked corners pair slow transistors with slow passives, the low supply and the hot end, and fast
transistors with fast passives, the high supply and the cold end. The specification's range of 1.2 V +-5%
from -20 to 100 C also allows crossings of these. We run each block's shortest characterisation once at
four of them, outside CI, on schematics with junction areas and estimated wire loads. ``make
crossed-corners`` runs them two corners at a time and writes every figure, with the datasheet's figures of
the locked corners beside them, to the generated record ``doc/records/crossed_corners.txt``.

Run of the resized delay cell and tune DAC
------------------------------------------

The generated record now holds the run of 2026-12-22 on the circuits of commit e2ed0c7 (the record's
header names commit 8fc141c with uncommitted circuit changes, which were the C2 and C3 of e2ed0c7): the
delay cell at 1.25 times the current with its tails at half density and wider pairs, and the cascoded tune
DAC. The four corners took 3847 CPU seconds (64 CPU minutes), slow_cold 1716 s of it. The tables in the
sections below are the earlier run's and are kept for the blocks that this change left alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - delay cell: code nearest 250 ps (delay, ps)
     - 18 (250.3)
     - 14 (247.3)
     - 17 (251.4)
     - 12 (250.2)
   * - delay cell: ripple to 1 GHz at that code, %
     - 5.6
     - 4.9
     - 5.4
     - 3.2
   * - delay cell: delay at codes 0 and 31, ps
     - 459, 207
     - 429, 185
     - 463, 202
     - 409, 177
   * - delay cell: least tail margin over the 32 codes, mV (code, device)
     - 17.7 (31, xtail0)
     - -0.7 (0, xtune)
     - 21.0 (31, xtail0)
     - 97.8 (31, xtail0)
   * - delay cell: DC gain at that code, dB
     - +0.06
     - -0.37
     - +0.09
     - -0.42
   * - delay cell: IM3 at 0.35 Vppd, dB
     - -26.9
     - -36.1
     - -32.7
     - -29.4
   * - tune current at codes 0, 16 and 31, uA (design 45, 125, 200)
     - 44.6, 123.3, 197.1
     - 45.3, 125.4, 200.3
     - 44.8, 123.9, 197.8
     - 45.1, 124.8, 199.6
   * - summing-node peaking, dB
     - 0.75
     - 0.07
     - 0.14
     - 1.01

The cell's code now lies between 12 and 18 at the crossings on the schematic, and the tune current is
within 1.5% of design at the three codes. The record lists these misses of the plan: the delay at code 31
above the -25% range at slow_cold and slow_passives_fast (207 and 202 ps against 187.5), the tune diode
xtune 0.7 mV below its PSP saturation voltage at code 0 at fast_hot_low (a diode, whose Vds is its Vgs),
the DC gain at fast_hot_low and fast_passives_slow (-0.37 and -0.42 dB), IM3 at slow_cold and
fast_passives_slow (-26.9 and -29.4 dB), the summing node's peaking at fast_passives_slow (1.01 dB against
1 dB, 0.84 dB in the earlier run; the cause is not traced), and, unchanged, the Gilbert stack's headroom and
the slicer's resolve time.

Run of commit 782cf57
---------------------

The figures below are from the run on the schematics of commit 782cf57, with the resized summer (Gilbert
taps twice as wide on twice the tail current, half the degeneration with 0.5 pF across it, R1 at
1.35 kohm) and the rebiased delay cell. The four corners took 2353 CPU seconds (39 CPU minutes). Where
the text quotes tt, slow or fast, the figure is the datasheet's Blocks table, which comes from ``signoff
sim signoff/rxlane.toml blocks --corner CORNER`` with the extracted summer, so its summer figures are not
schematic like those of the crossings.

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
     - 915
   * - fast_hot_low
     - ff
     - 1.14
     - 100
     - bcs
     - 502
   * - slow_passives_fast
     - ss
     - 1.14
     - 100
     - bcs
     - 475
   * - fast_passives_slow
     - ff
     - 1.26
     - -20
     - wcs
     - 461

Each block runs in its own bench, as in the ``blocks`` bench: rx_term behind the channel, the summer with
its five tap DACs and four slicers as load, the slicer with its threshold DAC at the summer's output common
mode, and the clock buffers, divider and demultiplexers with the slicers. The delay cell is its own
characterisation at all 32 codes (the next cell and 240 fF a side for the resized Gilbert lower pair and
its wire as load), which also gives bias_gen's tune currents. Its IM3 is a two-tone run (400 and 500 MHz)
at 0.35 Vppd and its large-signal gain a step of 0.25 Vppd against the small-signal gain, both at the code
nearest 250 ps. The tail check reads Vds and the PSP saturation voltage of every tail of the cell at all
32 codes in the same fixture (``rxlane/blocks/saturation.py``). rx_term's bench carries the circuits on x0
(360 fF a side) rather than on the pads. Both stand-ins take 240 fF for a tap's lower pair and its wire,
an estimate below the resized pair's input in the summer's design note, so the delays and the pad load in
this record read low.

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
   * - delay_cell: IM3 at 0.35 Vppd, dB
     - -27.9, missed
     - -35.4
     - -33.6
     - -29.3, missed
     - below -30 (plan)
   * - delay_cell: gain of a 0.25 Vppd step against small signal, dB
     - -0.13
     - -0.01
     - -0.03
     - -0.16
     -
   * - bias_gen: tune current at codes 0, 16 and 31, uA
     - 36.0, 93.4, 146.0
     - 40.0, 104.6, 163.2
     - 36.8, 96.1, 150.0
     - 41.6, 108.1, 168.8
     - 36, 100, 160 by design
   * - summer: bandwidth with four slicers, GHz
     - 1.77
     - 1.98
     - 1.67
     - 2.19
     - at least 1.4 (specification)
   * - summer: peaking, dB
     - 0.65
     - 0.03
     - 0.09
     - 0.84
     - at most 1 (plan)
   * - summer: Gilbert stack headroom above saturation, mV
     - 53.5 (quad)
     - -27.3 (lower pair), missed
     - 14.5 (lower pair), missed
     - 137.9 (tail)
     - at least 50 (plan)
   * - summer: full-scale tap gain
     - 3.30
     - 2.45
     - 2.64
     - 3.42
     - about 3 (plan)
   * - summer: TIA output common mode, V
     - 0.58
     - 0.65
     - 0.64
     - 0.56
     - 0.55 to 0.75 (plan)
   * - slicer: threshold step, mV
     - 1.11
     - 0.89
     - 0.87
     - 1.13
     - 1 +-20% (plan)
   * - slicer: threshold range, smaller side, mV
     - 283
     - 226
     - 221
     - 289
     - 100 (specification, h1 up to 60 mV plus 40), about 185 (plan)
   * - slicer: resolve time for 1 mV, ps
     - 586, missed
     - 359, missed
     - 530, missed
     - 262
     - 350 (plan)
   * - slicer: kickback, single side, mV
     - 7.0, missed
     - 7.7, missed
     - 5.8, missed
     - 12.5, missed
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
code (8.4 mV above at least). The summing-node bandwidth and peaking, the threshold step and range and the demultiplexer margin
hold at every crossing, and the slicers' offset at code 0 lies within the threshold search's resolution
of 0.4 mV at all four. The record lists 18 misses of the plan: the delay at code 31 at three crossings,
the cell's DC gain at all four, its IM3 at slow_cold and fast_passives_slow, the Gilbert stack's headroom
at fast_hot_low and slow_passives_fast, the slicer's resolve time at three crossings and its kickback at
all four.

Block by block
--------------

rx_term
~~~~~~~

rx_term works at every crossing. The termination follows the resistor corner alone (45.8 ohm at bcs and
54.0 ohm at wcs), as it does at the locked corners, and no limit of the specification or the plan holds it
to a tolerance. x0 carries exactly half of the pad signal at every corner. With the 360 fF stand-in for
the first delay cell's input and tap 0's lower pair on x0, each pad sees 81.0 to 98.9 fF of it, inside
the plan's 100 fF by about 1 fF at the wcs cap corner. The datasheet's in-place pad load, with the real
cells on x0, is above 100 fF at the locked corners, so this row checks the termination rather than the
pad load. The termination's design note gives the figures at the locked corners too.

delay_cell
~~~~~~~~~~

The cell works at every crossing. No code's DC gain falls below -3 dB, every tail keeps at least 8.4 mV
above its saturation voltage at all 32 codes (the gm2 tail at port A at code 31 at slow_passives_fast),
and four to seven codes hold 250 ps +-5% with ripple at most 10% at each crossing. At fast_hot_low, where
an earlier cell lost its gain from code 18 up, the cell gives 248.7 ps with 2.5% ripple at code 16, and its
least tail margin there is 28.0 mV (the tune reference at code 0). The delay cell's design note describes
that failure and the rebiasing that mended it.

Code 31 gives 223, 196 and 220 ps at slow_cold, fast_hot_low and slow_passives_fast, which misses the
-25% end of the plan's range (187.5 ps) at all three, and 185 ps at fast_passives_slow. More tune current
would take the tails out of saturation at the slow crossings, where they keep only 9.5 and 8.4 mV at
code 31. The DC gain at the code nearest 250 ps spans -0.34 to +0.32 dB and misses the plan's
0 +-0.25 dB by 0.02 to 0.09 dB at all four crossings. The datasheet's slow column misses it too (+0.38 dB,
the worst of the four cells in place). The gain moves because gm0 and the terminations sit at different
inversion levels (which the large-signal gain needs), the gyrator's loss moves with temperature, and the
fixture's input stays at 0.7 V while the ports follow the resistor corner. The delay cell's design note
gives both misses in detail.

IM3 at 0.35 Vppd is -35.4 dB at fast_hot_low and -33.6 dB at slow_passives_fast, below the plan's -30 dB,
but -27.9 dB at slow_cold and -29.3 dB at fast_passives_slow. Both misses are at -20 C with the wcs
passives. The datasheet gives -32.9, -34.7 and -32.3 dB at tt, slow and fast. A step of 0.25 Vppd, the
line's long-run level, keeps its gain within 0.16 dB (1.8%) of the small-signal gain at every crossing,
the most at fast_passives_slow.

bias_gen
~~~~~~~~

bias_gen works at every crossing. The tune current rises with every code and lies between 9% below and
16% above its design value of 4 uA x (9 + code), the most at code 0 of fast_passives_slow (41.6 uA against
36 uA).

summer and tap_dac
~~~~~~~~~~~~~~~~~~

The resized summer keeps its bandwidth and peaking at every crossing. The bandwidth is lowest at
slow_passives_fast (1.67 GHz) against the specification's 1.4 GHz, and the peaking is highest at
fast_passives_slow (0.84 dB) against the plan's 1 dB, because the degeneration zero follows the passives
and comes early there against a fast TIA. Note that these are schematic figures with estimated wire loads,
while the datasheet's locked corners are the extracted summer (1.61 GHz at slow).

The Gilbert stack keeps the plan's 50 mV at slow_cold (53.5 mV, on the quad of tap 1 at the main tap's
code) and at fast_passives_slow (137.9 mV, on the tail), and misses it at two crossings. At fast_hot_low
the lower pair of tap 0 is in triode at the full negative code (-27.3 mV), and at slow_passives_fast it
keeps 14.5 mV at the full positive code. The locked slow corner gives 50.9 mV in the datasheet. The
summer's design note gives the cause. The quad source level is set by the tap DAC's replica through a
fixed rppd resistor, so it drops with the bcs resistors, while at ff and 100 C the lower pair's sources sit
higher. The quad keeps its margin at both crossings, so the stack has the room and only its split between
the quad and the lower pair is wrong. The quad source level must follow the lower pair's source in place of
the resistor, which is a change to the tap DAC's replica and is not made yet. The summer's bench holds
every tap input at 0.7 V, while in the lane x0 and the delay cells' outputs sit at their own common mode,
so the split in the lane differs from these figures.

The full-scale tap gain is lowest at the bcs resistors (2.45 and 2.64) and highest at wcs (3.30 and 3.42),
because R1 follows the resistor corner. Against 3.07 at tt this moves the main cursor from 20% below to
11% above. The plan asks for about 3 with no tolerance, so we record it without a miss. The TIA output
common mode stays within the plan's 0.55 to 0.75 V at every crossing, with the least room at
fast_passives_slow (0.56 V).

slicer and thr_dac
~~~~~~~~~~~~~~~~~~

The slicer decides at every edge at every crossing, and its threshold step and range hold. It needs 586 ps
to resolve 1 mV at slow_cold, 530 ps at slow_passives_fast and 359 ps at fast_hot_low against the plan's
350 ps, which the datasheet's tt and slow corners also miss (370 and 558 ps). In the threshold searches,
one decision at slow_cold and one at slow_passives_fast were still between the logic levels a cycle after
their clock edge. Regeneration must be about 1.7 times faster at 1.14 V and -20 C to meet 350 ps.
Kickback misses the plan's 5 mV at every crossing, up to 12.5 mV at fast_passives_slow (13.9 mV at the
locked fast corner), so the input pair's coupling to the TIA output must fall by 2.5 to 2.8 times at the
fast transistors.

clk_buf, clk_div and demux4
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clocking works at every crossing. The demultiplexer margin is smallest at slow_cold (162 ps), 12 ps
above the plan's 150 ps, as at the locked slow corner (161 ps). At fast_passives_slow the slicers sample
2.8 to 8.0 ps before the bench clock source crosses half the supply, and the model takes that figure as
it is.
