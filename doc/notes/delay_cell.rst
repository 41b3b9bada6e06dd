Delay cell and bias generator
=============================

The cell is the third-order OTA-C ladder of Fig. 12.6.3 of the equaliser paper. gm0 drives port A, the
gm2 diode pairs terminate ports A and B, and gm3a with gm3b and C2 stand in for the inductor between
them. Every tail is a multiple of one 37.5 um unit at L 0.5 um, mirrored from the tune current that
``bias_gen`` delivers (5 uA x (9 + code), 45 to 200 uA over the 32 codes), so the code scales every
transconductor together. The tune diode is 3.73 units wide, so each unit carries itune / 3.73.
Ports A, B and C each have cascoded PMOS sources and their own common-mode loop.

The loops hold every port at vcm, which is one replica Vgs above a 0.18 V drop across an rppd resistor fed
with a copy of ibias. The replica is a single 4 um finger, denser than the pairs, so that less of vcm
follows the resistor corner. A tail under a pair whose gates sit at a port therefore keeps that drop and the
replica's extra Vgs whatever the corner does to the pair's Vgs, and we read that margin at every code with
``rxlane/blocks/saturation.py`` (Vds less the PSP saturation voltage ``vdss`` of every device whose gate is
the tune net). The cascode gate sits one cascode Vsg below a second drop from vdd, carried by another copy
of ibias and one tail unit, and that drop is the sources' Vds. The terminations carry about the current of
gm0 at a higher density than gm0, so the two compress alike and the large-signal gain follows the
small-signal gain.

Figures in place
----------------

Schematic cell, simulated in the lane's analog path by ``rxlane.bench.chain_response`` (the 14 dB
channel, the front end, the four cells and the summer, slicer and tap DAC as extracted for the ``blocks``
bench, taps at their reset codes). Each cell carries 10 fF a side on ports A and B and 7 fF on C for its
drawn wiring, which is not known yet. The tune current is the design current, 5 uA x (9 + code), from
ideal sources, and the same runs were repeated with today's ``bias_gen`` (in parentheses). The code is
the one whose mean delay over the four cells lies nearest 250 ps. Tail margins, tune current and supply
are read in the cell's own fixture (``rxlane.blocks.delay``, input at 0.70 V, cell 1's level) at the same
current, and the supply of the line is four cells at the corner's vdd. IM3 is the two-tone figure of
``rxlane.blocks.delay.characterise`` (400 and 500 MHz, 0.35 Vppd together) at the code in place, with the
next cell and 340 fF a side on port B. The gain is cell 1's, then that of cells 2 to 4, whose inputs sit
at the port level rather than at the termination's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code nearest 250 ps (delay, ps)
     - Delay at codes 0 and 31, ps
     - Tune current at codes 0 and 31, uA (today's DAC, and its code)
     - Least tail margin at code 31, mV (device)
     - Line supply at the code and at code 31, mW
     - DC gain, dB (cell 1, cells 2 to 4)
     - IM3, dB
     - Ripple to 1 GHz, %
   * - tt
     - 16 (251.8)
     - 459, 196
     - 45, 200 (47.9, 195.5; code 16)
     - 59 (xtail0)
     - 25.5, 38.3
     - -0.20, +0.05
     - -31.6
     - 4.7
   * - slow
     - 22 (249.8)
     - 494, 222
     - 45, 200 (45.5, 186.1; code 24)
     - 22 (xtail0)
     - 28.8, 36.0
     - -0.01, +0.24
     - -33.1
     - 4.4
   * - fast
     - 14 (246.9)
     - 431, 180
     - 45, 200 (51.1, 208.0; code 12)
     - 96 (xtail0)
     - 25.9, 41.8
     - -0.25, +0.00
     - -31.8
     - 4.9
   * - slow_cold (today's DAC only)
     - 22 (248.4)
     - 482, 219
     - 44.6, 181.4 (code 22)
     - 22 (xtail0)
     - 23.5, 29.2
     - +0.13, +0.61
     - -27.8
     - 6.7
   * - fast_hot_low
     - 16 (251.2)
     - 459, 196
     - 45, 200 (49.2, 201.3; code 15)
     - 60 (xtune)
     - 27.4, 40.6
     - -0.35, -0.37
     - -36.6
     - 3.1
   * - slow_passives_fast
     - 20 (252.2)
     - 500, 213
     - 45, 200 (45.5, 186.1; code 22)
     - 20 (xtail0)
     - 26.6, 35.1
     - +0.14, +0.26
     - -34.2
     - 3.2
   * - fast_passives_slow
     - 13 (251.2)
     - 422, 182
     - 45, 200 (51.1, 208.0; code 12)
     - 98 (xtail0)
     - 25.7, 43.0
     - -0.45, -0.03
     - -29.4
     - 6.1

These figures are of the sizes of commit b58d496, before C2 and C3 were retrimmed for the drawn cell
(section "Drawn cell slower than its schematic"). After the retrim the ``blocks`` bench at slow (``signoff
sim signoff/rxlane.toml blocks --corner slow`` on the circuits of commit e2ed0c7, schematic cells, real
tune DAC) gives code 20, 246.3 to 252.4 ps over the four cells, 5.3% ripple, +0.21 dB DC gain and -32.1 dB
IM3, with the tune current 1.16% below design.

With the tune current 3% below its design value, slow's code is 23 (249.6 ps), and 3% above, fast's is 13
(249.0 ps). A tune DAC within +-3% therefore keeps slow at code 23 or below, two codes inside the 25 that
leaves room for more drawn wiring than the estimate, and fast well above code 4. At slow_cold the operating
point of the design-current run did not converge, and that row is today's DAC alone.

The tails' margins at code 31 at the points where they are tightest, at 3% above the design current
(206 uA, the most a tune DAC within +-3% gives), all at 1.14 V but the last, typical passives at sf. The
fixture's input sits at 0.70 V, so only gm0's tail (xtail0) stands for cell 1. Cells 2 to 4 take their
input at the port level, about 60 mV higher, and their xtail0 keeps that much more. At ss and -20 C the
fixture's operating point did not converge on the ideal current, and that row is today's DAC at code 31.

.. list-table::
   :header-rows: 1

   * - Point
     - xtail0, mV
     - Least other tail, mV
     - Least PMOS source, mV
     - Least PMOS cascode, mV
   * - ss, 100 C, wcs
     - 20
     - 69 (xtail3an)
     - 11 (xsrcan)
     - -48 (xcasan)
   * - ss, 27 C, wcs
     - 16
     - 78 (xtail3an)
     - 32 (xsrcan)
     - -24 (xcasan)
   * - ss, -20 C, wcs (181 uA, today's DAC)
     - 22
     - 93 (xtail3an)
     - 46 (xsrcan)
     - 2 (xcasan)
   * - ss, 100 C, bcs
     - 17
     - 34 (xtail3an)
     - -6 (xsrcan)
     - 19 (xcasbn)
   * - sf, -20 C
     - 34
     - 98 (xtail3an)
     - 53 (xsrcan)
     - -17 (xcasan)
   * - sf, 27 C
     - 36
     - 91 (xtail3an)
     - 38 (xsrcan)
     - -29 (xcasan)
   * - sf, 100 C
     - 40
     - 80 (xtail2b)
     - 18 (xsrcan)
     - -51 (xcasan)
   * - ss, 1.26 V, 100 C, wcs
     - 23
     - 103 (xtail2b)
     - 37 (xsrcan)
     - -7 (xcasan)

With today's DAC, ``python3 -m rxlane.blocks.saturation`` (every tune-gated device, all 32 codes) gives
60.1 mV at tt, 27.7 mV at slow, 93.0 mV at fast, 22.5 mV at slow_cold, 25.0 mV at slow_passives_fast and
95.7 mV at fast_passives_slow, each on xtail0 at code 31, and 2.5 mV at fast_hot_low on the tune diode at
code 0 (below).

The cell's own bench (``signoff sim signoff/delay_cell.toml delay_cell --corner CORNER --schematic``, one
cell between x0's source and the next cell, no wiring allowance) gives code 14 at 252.6 ps at tt with
3.4% ripple and code 13 at 248.2 ps at fast with 3.5%. At slow the operating point of code 29 is lost (open
below), and the other 31 codes give code 20 at 251.7 ps with 5.0% ripple.

Current and power
-----------------

For 250 ps at slow with the drawn wiring, the cell runs at 1.25 times the current of the first line and a
further 7% from its tune diode, so at code 31 each tail unit carries 53.6 uA against 40 uA before. The
delay falls more slowly than the current rises, because the device capacitance on the ports grows with
the pairs. The six PMOS cascodes keep their first width for that reason, since their drains sit on the
ports. Per unit of current the tails are 1.9 times as wide as the first line's, for a lower saturation
voltage, and the pairs 1.4 to 1.5 times as wide, for a lower Vgs.

The line of four cells draws 25.5 mW at tt at its code (16) and 38.3 mW at code 31 (table above). The
first line drew 22.2 mW at tt at its code 21, in the same chain with its own tune DAC and no wiring
allowance. The extra current is spent only where the line needs it, so at slow its code (22) draws
28.8 mW. The tune-gated devices add up to 5.9 mm of gate width against 2.4 mm in the first line.

Layout
------

``layout/delay_cell.py`` draws the cell from ``circuits/delay_cell.spice`` with the kit's PCells and the
shared primitives of ``layout/kit.py``. The block is one column of full-width rows. Each row has its
substrate or well tie at its foot, its source and drain tracks on Metal2 under the devices or over their
active area, and its gate tracks above them. One vertical Metal3 trunk per net joins its tracks from row to
row, and the ports are labelled on Metal3 at the top track of their trunks. Sizes are read from the
netlist: a long device fills as many rows of 96 fingers as it needs, runs that share a row are carried on
to a further row once they pass 96 fingers, and a gyrator quad takes half of each device's fingers in each
of its two rows, with a lone finger at each end where the half is odd. The script stops, naming the
device, if a device of the netlist has no place in the floorplan table, if a placed name has left the
netlist, or if a quad's device has an odd finger count. The block is 83.1 x 380.3 um (31 606 um2).

.. list-table::
   :header-rows: 1

   * - Rows (from the foot)
     - Tie
     - Contents
   * - 1 to 10
     - ptap1
     - the tune-gated tails (xtail3ca with xtail3cb, xtail0, xtail2a, xtail2b in arrays of 96 fingers, then
       the gm3a and common-mode tails), the tune mirror, the ibias mirrors, xrref, xrpc and the replicas
   * - 11
     - ptap1
     - the six common-mode sense pairs, their port gate tracks at the top of the row
   * - 12 to 17
     - ptap1
     - gm0, the gm3b quad (two rows), the gm3a quad (two rows), gm2 with the four hold switches between
       its pairs
   * - 18
     - ntap1
     - the feedback sources of ports A and B at the ends, port C's cascodes and feedback sources between
       them
   * - 19
     - ntap1
     - the cascodes of ports A, B, B and A, side by side
   * - 20 to 30
     - ntap1
     - the common-mode diodes and off switches, the PMOS bias (xpdiode, xibp0, xibp1, xpcdio), the
       source arrays of ports C, B and A

.. image:: ../plots/delay_cell_layout.png

Every device with a terminal on a port lies in rows 11 to 19, so the port trunks are 81 um (C) to
100 um (A and B) long. The core rows are only 20 to 52 um wide, so the feedback sources share a row
with port C's devices and the four cascodes share another. Each pair is interleaved ABBA in one PCell, and
each gyrator quad is common-centroid: the two pairs lie side by side, and the second row is the first
turned round its centre, with the p and n tracks of every port trading places. Two neighbouring fingers
of one device share a gate head and contact over the stripe between them. The source arrays, the feedback sources, the
common-mode diodes and xpdiode have a dummy finger at each end whose gate and both stripes are on the end
stripe's net, so LVS drops it. The port cascodes have none, because their odd finger count puts a drain
at one end, and a dummy there would add a port stripe. A row's tracks run over the active area wherever
its devices are tall enough, with their vias straight on the stripes. Tracks and trunks are at the
minimum width of 0.2 um, and where the tracks of a port's two sides would overlap they are kept apart by a
quiet net or an empty slot. C1 to C3 lie over the quads, each top plate on a stack from the p trunk and
each bottom plate joined by Metal5 to the n trunk. The picture is drawn by
``python3 layout/delay_cell.py build/gds/delay_cell.gds --plot doc/plots/delay_cell_layout.png``.

The layout of commit 096e203 is DRC and LVS clean, and the planted C3 fault is caught
(``signoff run signoff/delay_cell.toml -j 2 --only lock,drc,lvs,pex,faults``). Built against the resized
cell of commit b58d496 (tails twice as wide, pairs 1.5 times, gm0 1.4 times), the same script gives an
83.9 x 439.6 um block that is also DRC and LVS clean. The layout of commit b57d0a2 cannot be built
against that cell, because its quads needed a finger count divisible by four. The table gives each
port's extracted wiring from ``signoff extract signoff/delay_cell.toml delay_cell``: a net's capacitance
to every other net and to the substrate, with the devices' own capacitance left to their models.

.. list-table::
   :header-rows: 1

   * - Port
     - b57d0a2, p / n (p to n), fF
     - 096e203, p / n (p to n), fF
     - 096e203 on the resized cell, p / n (p to n), fF
   * - A (ap, an)
     - 83.4 / 86.0 (4.4)
     - 76.2 / 76.1 (3.7)
     - 93.3 / 93.1 (4.8)
   * - C (cp, cn)
     - 38.4 / 38.3 (6.7)
     - 33.4 / 33.8 (4.2)
     - 43.8 / 44.8 (5.9)
   * - B (outp, outn)
     - 64.1 / 60.8 (4.8)
     - 57.5 / 56.6 (4.5)
     - 69.6 / 68.8 (5.6)

Much of a port's wiring comes with its devices, not with the drawing. A drain stripe of these PCells
always lies between two source stripes of its own device, so the net beside a port stripe is set by the
netlist. Magic gives about 0.11 fF per um of device width between the stripes at L = 0.13 um (ap to yap
15.8 fF for xcasap's 146 um, ap to s0 10.2 fF for xin0n's 80 um, ap to s3ca 9.1 fF for xin3cap) and
about 0.08 fF/um at L = 0.5 um (ap to vdd 6.6 fF through xfbap). That is about 45 fF of port A and
27 fF of port B, and it grows with the widths, so the resized cell adds 17 fF to A and 12 fF to B. Port C
carries little drain width, and its largest share is 11.7 fF a side to the substrate. That share rises
to 15.9 fF in the resized cell, where gm3b, whose 80 gate fingers sit on C, is 1.5 times as wide.

Trial variants of the script, extracted the same way, show that the drawing moves the rest by a few fF.
A trunk costs about 0.05 fF/um (32 um more trunk added 1.7 fF), and spacing the port trunks 3 um apart
instead of 2 um saved under 1 fF. Metal1 run down from a port's stripes to a track under the device costs
more than a track over the active area that crosses the other net's stripes. Moved under their devices,
gm0's port tracks added 5 fF to ap and gm3b's added 9 fF. A track of another net over a port device's
stripes adds about 1.4 fF (yap over xcasap's drains, now under the device). The shared gate heads took
2.2 fF a side off C and cut its p to n share from 6.7 to 4.3 fF, the narrower tracks took about 2 fF a
side and the narrower trunks about 1 fF.

The extracted cell is slower than its schematic at the same current, 17 to 23% on the resized cell, and
the deck's figures for the two drawings and the final sizes are below. Those of commit 4ce54e6 (the
earlier drawing, sizes of commit b39e7f6) are the bench's own deck run on the netlists that ``signoff run``
extracted for that commit, those of commit 096e203 (same sizes) come from ``signoff sim
signoff/delay_cell.toml delay_cell --corner`` with the corner's name, and those of commit e2ed0c7 (the
resized cell with C2 and C3 retrimmed, below) from ``signoff run signoff/delay_cell.toml``, all on the
extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - 4ce54e6, ps (code)
     - 096e203, ps (code)
     - e2ed0c7, ps (code)
     - e2ed0c7 at codes 0 and 31, ps
   * - tt
     - 249.1 (27)
     - 252.0 (22)
     - 250.5 (22)
     - 519, 219
   * - slow
     - 282.7 (31), over the limit
     - 262.2 (31)
     - 258.9 (31)
     - 559, 259
   * - fast
     - 249.9 (22)
     - 248.7 (19)
     - 248.8 (19)
     - 494, 202

Tune DAC
--------

``bias_gen`` mirrors the 100 uA reference into NMOS units of 5 uA (1 um wide at L 1 um). Nine units are
always on and five binary groups of 1 to 16 units are switched by the code bits, so the sum into the PMOS
diode is 5 uA x (9 + code). A 1:1 PMOS mirror copies that sum into the tune diode (``xtune``) of each of the
four cells. The design current is the one that ``benches/delay_cell.sp`` sets with ``tune_unit`` and
``tune_fixed``, and the ``blocks`` bench reads it from there.

In the first DAC neither mirror was cascoded. The units' drains sat at the PMOS diode's gate, 0.45 to
0.82 V, while the reference diode sat at its own Vgs near 0.4 V, and the PMOS outputs sat at a Vsd about
0.4 V larger than their diode's. Both steps move with the code and the corner, so the error ran from -9.6%
to +13.5% and no width trim could bring it within +-3%. We now cascode every device on both sides:

* Every NMOS mirror device (the reference, the units, the nine fixed units and the 100 uA sink of the
  50 uA outputs) has a cascode of its own width at L 0.5 um. Their gates share vcn, a cascode replica at
  the units' density over an rppd drop of 0.25 V at tt, so the reference and every unit see the same Vds.
  The replica is fed from an uncascoded copy of iref, because a feed through the cascoded mirrors would let
  vcn rest at zero with every mirror off. Each code switch sits above its group's cascode.
* The PMOS mirror is a wide-swing cascode. The diode's gate is taken from its cascode's drain, so the diode
  and the outputs share one Vsd. vcp is a replica of the cascodes at their density, carrying a copy of
  about an eighth of the tune current, under a resistor drop that carries that copy and a fixed current of
  six units. The drop grows from 0.18 V at code 0 to 0.25 V at code 31 at tt, as the diode's Vsg and
  saturation voltage do. With a fixed drop the diode's own cascode ran 60 mV into triode at low codes at
  slow.
* The outputs are trimmed to 0.978 of the diode's width, which centres the error over the corners.

The tune current below is measured in the delay cell's own fixture (the cell's tune input at the 32 codes,
schematic) with ``python3 -m rxlane.blocks.tune tt slow fast slow_cold fast_hot_low slow_passives_fast
fast_passives_slow``. The "before" column is the DAC of commit b39e7f6 measured with the same command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error before, %
     - Worst error now, %
     - Error over the 32 codes now, %
     - Code 0 and 31 now, uA
   * - tt
     - +6.17
     - -0.77
     - -0.77 to -0.36
     - 44.8, 198.5
   * - slow
     - -7.23
     - -1.18
     - -1.18 to -0.61
     - 44.7, 197.6
   * - fast
     - +13.45
     - -0.30
     - -0.30 to +0.06
     - 45.0, 199.4
   * - slow_cold
     - -9.55
     - -1.47
     - -1.47 to -1.00
     - 44.6, 197.1
   * - fast_hot_low
     - +9.15
     - +0.75
     - +0.14 to +0.75
     - 45.3, 200.3
   * - slow_passives_fast
     - -7.23
     - -1.11
     - -1.11 to -0.35
     - 44.8, 197.8
   * - fast_passives_slow
     - +13.45
     - -0.23
     - -0.23 to +0.12
     - 45.1, 199.5

A wider scratch sweep put ``bias_gen`` alone on the kit's models, with each of the four outputs loaded by a
copy of the cell's ``xtune`` (the fixture's figures at tt agree to 0.01 uA). Over tt, ss, ff, sf and fs at
1.14 and 1.26 V, -20 and 100 C, with the typical, worst and best passives (67 points with the seven above),
every output stays within -1.47% to +1.32% at every code. Halving or doubling ``xtune``'s width, or making
it four times as long, moves the tune node at code 31 between 0.27 and 0.42 V and the error by at most
0.06 point, so a resized tune diode does not call for a new trim. The ``blocks`` bench prints the figure at
its corner as ``tune_current_error_pct``, the error of largest magnitude over the 32 codes, from one DC
sweep of the cell's fixture (10 to 40 CPU seconds a corner).

At the seven corners the PMOS outputs keep at least 10 mV above their PSP saturation voltage (code 12 at
slow_passives_fast, 41 mV at slow) and their cascodes at least 340 mV, with the tune node at 0.35 V at code
31 at slow. The 50 uA outputs now come from a cascoded sink of 21 units, which gives 50.9 uA into a cell's
bias diode at tt as the uncascoded sink of 20 units did. Over the seven corners they span 49.9 to 51.9 uA, where
they spanned 47.4 to 54.3 uA before.

Two margins stay short. The reference's cascode runs in triode at the ff points at 100 C (67 mV at
fast_hot_low, 118 mV at ff, 1.26 V, 100 C with the worst passives), and the units sit up to 8 mV below their
saturation voltage at slow_passives_fast. vcn's drop follows the resistor corner while the reference's Vgs
follows the process, and the window between the two is narrowest there. Both are inside the errors above.

Drawn cell slower than its schematic (C2 and C3 retrimmed)
-----------------------------------------------------------

The first drawn cell needed code 31 at slow and gave 282.7 ps there, against 262.5 ps, because its ports
carried 38 to 86 fF a side of extracted wiring where the sizing had allowed about 10 fF. About half of that
comes with the devices (the PCells' source and drain stripes), so no drawing removes it. A tighter drawing
took the ports to 76, 34 and 57 fF a side (262.2 ps at code 31 at slow), and the resized cell's wider pairs
put them back at 93, 44 and 69 fF (264.1 ps, missed). C1 to C3 had been trimmed on the schematic, where
the device capacitance alone made up the ports, so on the drawn cell they added to wiring that already
sets each port's load. In the extracted netlist of the resized cell at slow, code 31 gave 263.5 ps without
C1, 260.9 ps without C3 and 259.4 ps without C2 (ripple 8.8%), so C2 went to half its area (1.9 um) and C3
to a fifth (1.2 um), which gives 258.9 ps with 7.8% ripple. The cell still needs its last code at slow, so
the tune range there stays open (``delay_range_slow``), and the next step is a sizing done against the
extracted port capacitance rather than an allowance.

Tails off their saturation at high codes (fixed)
------------------------------------------------
Cause: the ports were held at two stacked NMOS diodes on ibias, 0.58 V at ff, 1.14 V and 100 C against
0.88 V at ss, 1.14 V and -20 C, while the ports only need a pair Vgs plus a tail's Vdsat, which changes
little with temperature. At the hot corner the tune reference (xtune, Vds 0.14 V) and the PMOS reference's
tail (0.17 V) sat below their 0.2 V Vdsat, so every tail ran about 10% above the sources. Port A's loop ran
out of range at code 16 and the port fell to 0.48 V, taking the gm3a and gm2 tails out of saturation by 91
and 72 mV. At code 18 node C rose to 0.91 V with its PMOS cascodes 215 mV out of saturation, and the cell
lost its gain (-10 to -37 dB). At ss and -20 C the high reference left the PMOS sources 70 mV in triode.
Fix: vcm is a pair replica over a resistor drop, fed from a copy of ibias. The tails are three times as wide
(Vdsat 0.15 to 0.16 V at 100 C at code 31), the sources six times as wide with their cascode gate below a
resistor drop, and the tune and source references are plain diodes. Every tail now keeps 8 mV or more at
every code at the three corners and the four crossings (table above).

Reference cascode out of saturation (fixed)
-------------------------------------------
Cause: with wide sources, pbias is only about 0.4 V below vdd at ff and 100 C, and the cascode of the
cascoded source reference sat 19 mV out of saturation at 1.14 V.
Fix: the source reference is a plain diode. Its Vds differs from the sources', and the port loops take up
the few percent of current that this costs.

Operating point lost with the feedback under the cascode (fixed)
----------------------------------------------------------------
Cause: with the feedback sources joined to the sources under the cascode, the operating point at ss and
-20 C failed gmin and source stepping at every code and was found only by ngspice's transient start, once
not at all.
Fix: the feedback sources drive the port directly, as narrow 8 um units, and every operating point now
converges directly.

Large-signal gain with terminations at gm0's density (fixed)
------------------------------------------------------------
Cause: terminations matched to gm0's inversion level (wider, at their old 18.8 units of current) brought
the DC gain closer over corners but compressed long before gm0. The gain of a 0.25 Vppd step rose 24% above
the small-signal gain at tt, against 5.5% for the earlier cell.
Fix: the terminations carry 26.5 units beside gm0's 33.2, at a higher density, so both pairs reach the
same share of their tail at the same swing. The step gains stay within 1% up to 0.25 Vppd.

Port A below its reference at slow with fast passives (fixed)
-------------------------------------------------------------
Cause: at ss, 1.14 V, 100 C and the bcs resistors the loops left port A 35 mV below vcm, because the
tails then carry about 3% less per unit than at tt and a loop of 0.4 unit per 20 mV needed that offset to
make it up. The gm2 tail at A fell 23 mV out of saturation at code 31.
Fix: the feedback mirrors 2:1 into eight units a side at A and B, and the fixed sources are trimmed for
the ports to sit 5 mV above vcm at tt. Port A now sits 8 mV below vcm there.

Disabled cell's hold level at fast, hot and low supply
------------------------------------------------------
Cause: a disabled cell holds its ports at vcm, which carries only 50 uA, while the tune DAC keeps driving
100 uA into the tune gate. The 2 um pull-down left that gate at 45 mV, the wide tails leaked at ff and
100 C, and vcm sagged to 0.47 V.
Fix: the pull-down is 8 um wide and holds the gate within 10 mV of vss. vcm then sits at 0.58 V at that
corner against 0.67 V when enabled, and at 0.75 V at tt as before. The lane's short-channel mode should
be checked against this at fast, hot and low supply.

DC gain over corners (open)
---------------------------
Cause: gm0's pairs and the terminations sit at different inversion levels (the terminations must, for the
large-signal gain), so the ratio of their transconductances moves with process, and the gyrator's loss
through the gm3a output conductance moves with temperature. In place, cell 1 also runs up to 0.5 dB below
cells 2 to 4, whose inputs sit about 60 mV higher. gm0's tail is trimmed so that the three locked
corners hold 0 +-0.25 dB for every cell (-0.25 to +0.24 dB, table above). The crossings miss: cells 2 to
4 reach +0.61 dB at slow_cold and +0.26 dB at slow_passives_fast, fast_hot_low gives -0.37 dB, and cell 1
gives -0.45 dB at fast_passives_slow.
Fix: not found by sizing. Terminations at gm0's density bring the spread down but give back the
large-signal gain (above).

gm0's tail in cell 1 at ss and 1.14 V (open)
--------------------------------------------
Cause: cell 1 takes its input at the termination's common mode, 0.70 V, so gm0's tail keeps only the
input level less the pair's Vgs. At code 31 and 206 uA it keeps 16 to 22 mV at the ss points at 1.14 V
(table above), against 30 mV for the plan, while every other tail keeps 34 mV or more. A wider gm0 pair
lowers its Vgs but compresses sooner: at 1.75 times the first line's width the tail kept 40 mV at slow
but IM3 at tt rose to -26.9 dB. At 1.4 times IM3 is -31.6 dB at tt.
Fix: not found by sizing within IM3. Cell 1's input level is set by the termination's divider, and each mV
added there goes to this tail, so about 15 mV more would give it 30 mV at every ss point.

Delay range at code 31 (open)
-----------------------------
Cause: with the design current, code 31 gives 180 to 222 ps over the corners against 187.5 ps for the
plan's -25%, met at fast and fast_passives_slow only, and code 0 gives 422 to 500 ps, above the +25% end.
Fix: not found. Widening the tune range needs a lower-Vt pair or more supply at 1.14 V and 100 C.

Sources and cascodes at the slow corners (open)
-----------------------------------------------
Cause: at 1.14 V the tails, the pairs, the cascodes and the sources share one budget, and the two resistor
drops that split it (vcm's and the sources') move with the resistor corner. With every port-level tail at
34 mV or more at slow_passives_fast (bcs), the PMOS cascodes sit 48 mV below their saturation voltage at
slow (wcs) and 51 mV below at sf and 100 C, and the sources 6 mV below at slow_passives_fast, all at code
31 and 206 uA. The cascodes still hide most of the sources' drain capacitance, and the delay, ripple and
gain in the table above are simulated with them where they sit.
Fix: not yet. A drop that does not follow the resistor corner, or wider cascodes at the cost of port
capacitance.

Tune diode at low codes at fast_hot_low (open)
----------------------------------------------
Cause: at its lower density the tune diode runs in weak inversion at code 0, where PSP's saturation
voltage nearly equals its Vgs. At fast_hot_low it reads -1.0 mV at code 0 with the design current and
+2.5 mV with today's DAC (49.2 uA), and 16 mV from code 5 up. The crossed-corner tail check counts a
negative figure as out of saturation, although a diode cannot leave saturation.
Fix: not made. A trial with every tune-gated device 20% narrower gave the diode 8.4 mV there, but gm0's
tail lost 4 mV at slow (16.3 mV) and the cascodes 14 mV.

Operating point at slow in the cell's bench (open)
--------------------------------------------------
Cause: in ``benches/delay_cell.sp`` at slow, which starts each code's operating point afresh, code 29 fails
gmin and source stepping and then the transient start (trouble at the bias input, ibdly0). The 31 other
codes converge, and the same cell converges at every code in the lane's chain, which carries its own
starting point. The cell before the resizing converged at all 32 codes in that bench. Run alone at slow,
code 29 fails the same way, and converges at once with the earlier vcm reference (an 8 um replica over
13.8 um of rppd), so the denser replica makes the reference hard to find.
Fix: not found yet. The run is not measured at slow until it converges.

Diode terminations cannot give unity gain
-----------------------------------------
Cause: with PMOS diodes alone as the terminations, gm0 = 2 gm2 would need the diodes at gm/ID near 4.
Fix: in the first cell, PMOS bleed sources carried most of each port's current. The second cell replaced
the diodes (see below).

Tail currents off the tune current
----------------------------------
Cause: the tune diode sat at Vds 0.38 V while the tails sat at 0.19 V, so the tails ran about 13% low and
drifted with the code.
Fix: a replica input device in the tune branch, so the mirror saw the tails' own Vds. That replica ran out
of headroom at ff and 100 C and has gone with the new reference. The tails again run about 12% below their
unit count, the sources with them, and the port loops take up what differs.

Second operating point
----------------------
Cause: the replica's gate bias was derived from itune, which allowed a second operating point with the
itune pin at 6.4 V.
Fix: the replica gate was fed from a diode on ibias. The remaining replica (under the source reference)
takes vcm.

Ports following the supply
--------------------------
Cause: the first cell's PMOS-diode ports sat at 0.60 V at slow, 0.71 V at tt and 0.81 V at fast, which left
0.10 to 0.19 V for the NMOS tails at slow; from code 15 up the gyrator tails went into triode and the gain
jumped to +9 dB.
Fix: diode-connected NMOS pairs of gm0's devices as terminations, cascoded PMOS sources, and a common-mode
loop at each of ports A, B and C.

Common-mode loops off their reference
-------------------------------------
Cause: in each loop the sense device drained to vdd and its partner into a diode, and the Vds step skewed
the currents by about half, which left the ports 40 to 60 mV below the reference. A PMOS reference unit at
another Vds also gave the sources about 15% extra current.
Fix: a dummy PMOS diode on the sense side, and a pair-replica device under the reference unit.

Gain over corners
-----------------
Cause: the ports' output conductance is about 30% of gm2 at L 0.13 um and changes with the corner, which
gave -2.7 dB of DC gain and then a 0.6 dB spread over corners.
Fix: gm2 trimmed against the port conductance, and the terminations moved to L 0.18 um (0.15 dB spread at
the three locked corners then, and the open note above covers the crossings).

Bias outputs high
-----------------
Cause: the ib outputs of bias_gen sat at another Vds than their diode and gave 54.7 uA instead of 50.
Fix: the outputs were narrowed by 6%, giving 49 to 51 uA at tt.

Large-signal gain at the transmitter's full swing
-------------------------------------------------
Cause: at the transmitter's full swing the terminations compressed faster than gm0, so the cell's gain
rose with amplitude, and IM3 was about -17 dB at 0.7 Vppd. Three attempts are recorded in the delay-cell
linearity record (doc/records).
Fix: the termination now halves the pad signal, so the line carries 0.225 Vppd on long runs, and the
terminations carry about gm0's current (above).

Ripple over the limit with the drawn summing node
-------------------------------------------------
Cause: the extracted summer loaded each tap input (and so each cell's port B) with about 24 fF a side more
than its schematic at slow, and the first cell's ripple rose from 9.7% to 10.1% at slow.
Fix: C3 was trimmed from 11.2 to 10.6 um a side. With the resized lower pairs the fixture's load is 240 fF
a side, and C2 and C3 are now 2.69 and 3.0 um for 250 ps near code 17 at tt with 2.7% ripple. The final
trim in place follows with the resized summer.

Gain rising with the level in place
-----------------------------------
Cause: with the line at half swing, the cells of the previous sizing still expanded. A DC sweep of the transmitter in the lane's
analog path at the reset codes (``blocks`` bench at tt, schematics) gives each cell a large-signal gain
5.8% (cell 1) to 7.9% (cell 4) above its small-signal gain at the top of its range, against the plan's
2%. The expansion also raises the level down the line, so that at the pad's long-run 0.45 Vppd cell 4
sees 0.265 Vppd and tap 4 0.286 Vppd, above the 0.25 Vppd that the plan allows for. The two-tone IM3 at
0.35 Vppd is -30.3 dB at code 18, just inside the plan's -30 dB, and -33.9 dB at 0.3 Vppd. The taps'
lower pairs compress by 1.0 to 1.5% over their ranges in the same sweep. The same sweep run on its own at
the slow and fast corners gives the cells up to 2.0% and 18.2%, the taps -1.1% and -2.7%, and at fast
cell 4 sees 0.318 Vppd on long runs and its output saturates near 0.49 Vppd, past the pad's long-run
swing. The fixture's IM3 at 0.35 Vppd is -32.4 dB at slow (code 26) and -28.7 dB at fast (code 12).
Fix: the terminations now carry about gm0's current, so they compress with it (above); the figures of the
resized cell are printed by the ``blocks`` bench at every corner
(``delay_cell1_large_signal_pct`` to ``delay_cell4_large_signal_pct``, ``delay_im3_db``).

IM3 at the cold crossings with slow passives (open)
---------------------------------------------------
Cause: at -20 C with the passives at their worst case the cell runs at a lower current for 250 ps (code 22
at slow_cold, 13 at fast_passives_slow), and its pairs leave their linear range sooner. The two-tone IM3 at
0.35 Vppd is -27.8 dB at slow_cold and -29.4 dB at fast_passives_slow against the plan's -30 dB, while the
three locked corners give -31.6 to -33.1 dB (table above).
Fix: not made yet. The figures stand in ``signoff/pending`` (``delay_im3_crossed``).
