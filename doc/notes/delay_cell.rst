Delay cell and bias generator
=============================

The cell is the third-order OTA-C ladder of Fig. 12.6.3 of the equaliser paper. gm0 drives port A, the
gm2 diode pairs terminate ports A and B, and gm3a with gm3b and C2 stand in for the inductor between
them. Every tail is a multiple of one 15 um unit at L 0.5 um, mirrored from the tune current that
``bias_gen`` delivers (36 to 160 uA over the 32 codes), so the code scales every transconductor together.
Ports A, B and C each have cascoded PMOS sources and their own common-mode loop.

The loops hold every port at vcm, which is one pair-replica Vgs above a 0.22 V drop across an rppd
resistor fed with a copy of ibias. A tail under a pair whose gates sit at a port therefore keeps about
that drop whatever the corner does to the pair's Vgs, and we read that margin at every code with
``rxlane/blocks/saturation.py`` (Vds less the PSP saturation voltage ``vdss`` of every device whose gate is
the tune net). The cascode gate sits one cascode Vsg below a second drop from vdd, carried by another copy
of ibias and one tail unit, and that drop is the sources' Vds. The terminations carry about the current of
gm0 at a higher density than gm0, so the two compress alike and the large-signal gain follows the
small-signal gain.

Figures of the cell's own fixture
---------------------------------

Schematic, from ``rxlane.blocks.delay.characterise`` (the next cell and 240 fF of tap input and wire on each
side of port B) and ``python3 -m rxlane.blocks.saturation`` at each corner. The crossings are also in the
crossed-corner record (``make crossed-corners``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code nearest 250 ps
     - Delay, ps
     - Ripple to 1 GHz, %
     - DC gain, dB
     - Codes at 250 ps +-5% with ripple at most 10%
     - Delay at codes 0 and 31, ps
     - Least tail margin, mV (code, device)
     - Supply at that code, mA
   * - tt
     - 17
     - 250.0
     - 2.7
     - -0.08
     - 15-19
     - 449, 200
     - 46 (31, xtail0)
     - 4.12
   * - slow
     - 27
     - 249.2
     - 7.0
     - +0.17
     - 24-31
     - 512, 238
     - 13 (31, xtail0)
     - 5.07
   * - fast
     - 12
     - 248.1
     - 2.9
     - -0.16
     - 10-13
     - 396, 175
     - 80 (31, xtail0)
     - 3.81
   * - slow_cold
     - 23
     - 249.3
     - 5.7
     - +0.32
     - 20-26
     - 495, 223
     - 9 (31, xtail0)
     - 4.04
   * - fast_hot_low
     - 16
     - 248.7
     - 2.5
     - -0.27
     - 14-18
     - 439, 196
     - 28 (0, xtune)
     - 4.53
   * - slow_passives_fast
     - 22
     - 250.3
     - 4.2
     - +0.30
     - 20-25
     - 499, 220
     - 8 (31, xtail2a)
     - 4.37
   * - fast_passives_slow
     - 13
     - 249.7
     - 2.9
     - -0.34
     - 12-15
     - 403, 185
     - 83 (31, xtail0)
     - 4.09

At the code nearest 250 ps the two-tone IM3 (400 and 500 MHz, 0.35 Vppd together) is -31.4 dB at tt,
-33.7 dB at slow and -30.5 dB at fast, and -35.1, -37.2 and -34.4 dB at 0.3 Vppd. Against the small-signal
gain, steps of 0.05, 0.15 and 0.25 Vppd gain +0.003, +0.009 and -0.054 dB at tt, 0.000, -0.013 and -0.086 dB
at slow, and +0.004, +0.024 and -0.008 dB at fast, within 1% everywhere. These were run with the fixture's
two-tone and step decks at those amplitudes. The committed measurement still runs at 0.7 and 0.45 Vppd.

At the code nearest 250 ps, each fF of tap input on port B adds about 0.17 ps of delay at every corner
(0.16 ps at fast, 0.18 ps at slow), and each um of C3's side about 3.4 ps (3.2 to 3.6 ps) near today's
3 um. Ripple moves by about 0.01 point per fF and 0.2 point per um. One code is about 5 ps at tt, so about
30 fF of extra tap input moves the line one code. C3 is now a 3 um square, so removing it altogether would
take back only about 27 fF a side.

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

The extracted cell is slower than its schematic. The table gives row ``delay_extracted`` of
``benches/delay_cell.sp``, the delay at the code nearest 250 ps. The figures of commit 4ce54e6 (the
earlier drawing) are the bench's own deck run on the netlists that ``signoff run`` extracted for that
commit. Those of commit 096e203 come from ``signoff sim signoff/delay_cell.toml delay_cell --corner``
with the corner's name, on the extracted layout. With the schematic cell in the same deck, slow gives
228.1 ps at code 31. At slow the drawn cell meets the 262.5 ps limit by only 0.3 ps, at code 31, so
it has no code left there.

.. list-table::
   :header-rows: 1

   * - Corner
     - 4ce54e6, ps (code)
     - 096e203, ps (code)
     - 096e203 at code 0, ps
   * - tt
     - 249.1 (27)
     - 252.0 (22)
     - 521.3
   * - slow
     - 282.7 (31), over the limit
     - 262.2 (31)
     - 566.5
   * - fast
     - 249.9 (22)
     - 248.7 (19)
     - 492.5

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
large-signal gain), so the ratio of their transconductances moves with process, about 0.4 dB from ss to
ff. The gyrator's loss through the gm3a output conductance moves with temperature (-0.56 dB at ss and
-20 C, -1.0 dB at ff and 100 C), and the fixture's input sits at a fixed 0.7 V while the ports follow the
resistor corner, which moves the gain by about 0.15 dB between the resistor corners. The gain at the code
nearest 250 ps spans -0.34 to +0.32 dB over the seven corners: the three locked corners hold 0 +-0.25 dB,
slow_cold, fast_hot_low, slow_passives_fast and fast_passives_slow miss by up to 0.09 dB.
Fix: not found by sizing. Terminations at gm0's density bring the spread to 0.56 dB but give back the
large-signal gain (above).

Delay range at code 31 (open)
-----------------------------
Cause: code 31 gives 175 to 238 ps over the corners against 187.5 ps for the plan's -25%, met at fast and
fast_passives_slow only. At slow it would need about 1.4 times the tune current, and at code 31 the tails
already keep only 8 to 13 mV at slow, slow_cold and slow_passives_fast (gm0's tail is set by the fixture's
0.7 V input), and the port B cascodes sit 25 mV below their saturation voltage at slow. Code 0 gives 396 ps
or more everywhere, above the +25% end.
Fix: not found. Widening the tune range needs a lower-Vt pair or more supply at 1.14 V and 100 C.

Sources and cascodes at the slow corners (open)
-----------------------------------------------
Cause: the sources' Vds is a resistor drop, so it moves with the resistor corner against the cascodes. At
slow (wcs) the port B cascodes sit 10 to 25 mV below their saturation voltage from code 24 up (17 mV at
the code nearest 250 ps), and at slow_passives_fast (bcs) the sources keep only 2 mV at code 0. Neither is
a tail, and the cascodes still hide the sources, but the port's output conductance rises there.
Fix: not yet. A drop that does not follow the resistor corner, or wider cascodes at the cost of port
capacitance.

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
Cause: at -20 C with the passives at their worst case the cell runs at a lower current for 250 ps (code 23
at slow_cold, 13 at fast_passives_slow), and its pairs leave their linear range sooner. The two-tone IM3 at
0.35 Vppd is -27.9 dB at slow_cold and -29.3 dB at fast_passives_slow against the plan's -30 dB, while the
three locked corners give -32.3 to -34.7 dB (``make crossed-corners`` and the ``blocks`` bench).
Fix: not made yet. The figures stand in ``signoff/pending`` (``delay_im3_crossed``).
