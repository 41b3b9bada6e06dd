Summing node
============

The summing node (``summer``) adds the equaliser's five taps and hands their sum to the slicers as a
voltage. Each tap is a Gilbert multiplier. Its lower pair turns the tap input x into a current on a split
tail, and its quad steers that current onto sump or sumn in the proportion that the weight w sets, so
the tap DAC's code gives the tap its sign and size. The TIA loads the summing node. M3, behind a cascode
and with R1 in shunt feedback, turns the summed current into outp and outn, M5 supplies the Gilbert
current and M4 with R2 sets the output common mode. An error amplifier trims M5 so that the summing
node sits at a reference taken from a 1/40 replica of M3, which makes M3's current follow the replica
at every corner. A 0.5 pF MIM capacitor across each tap's degeneration puts a zero near 1.3 GHz in the
tap's Gm, which lifts the response where the summing node rolls off.

The netlist is ``circuits/summer.spice``, which includes ``gilbert.spice`` (one tap) and ``tia.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - x0p, x0n to x4p, x4n
     - input
     - tap inputs (x0 the line, x1 to x4 the delay cells), near 0.7 V common mode, up to 0.25 Vppd
   * - w0p, w0n to w4p, w4n
     - input
     - quad gates, driven by the tap DACs' replica diodes
   * - outp, outn
     - output
     - TIA output to the slicers, common mode 0.56 to 0.64 V over the corners, 0.77 Vppd at full scale
   * - ibias
     - input
     - 50 uA into the tail-bias diode
   * - vdd
     - supply
     - 1.2 V +-5%
   * - vss
     - ground
     - 0 V

Rows and budgets
----------------

The summing node's own row is ``sum_bw_extracted`` in ``signoff/summer.toml``. The deck
``benches/sum_ac.sp`` drives tap 1 through 100 ohm a side, sets the weights through five tap DACs (tap
1 at +24, the others at 0) and loads the output with the four slicers, all drawn and extracted. The
lane's blocks bench (``signoff/rxlane.toml``) characterises the extracted summer again in place.

.. list-table::
   :header-rows: 1

   * - Row or budget
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - ``sum_bw_extracted``, GHz
     - at least 1.4
     - 1.640
     - 1.450
     - 1.803
     - ``signoff run signoff/summer.toml`` on commit 3ea3215, extracted
   * - ``sum_bw`` (slow) and ``sum_bw_all`` (stretch), GHz
     - at least 1.4
     - 1.640
     - 1.450
     - 1.804
     - blocks bench in the CI run of commit eda0c08, extracted
   * - ``sum_peaking`` (stretch), dB
     - at most 1
     - 0.49
     - 0.29
     - 0.54
     - same run
   * - Gilbert stack headroom above saturation, mV
     - at least 50
     - 81.5
     - 50.9
     - 78.1
     - same run
   * - circuit load on each pad at 1 GHz, fF (open, ``pad_load``)
     - at most 100
     - 128.0
     - 126.1
     - 130.5
     - same run, mostly tap 0's input

The deck is rerun by hand from the project's root, once ``make layout`` has drawn the three blocks:

.. code-block:: sh

   signoff sim signoff/summer.toml sum_ac --corner slow
   signoff sim signoff/summer.toml sum_ac --corner slow --schematic

Floorplan
---------

``layout/summer.py`` draws the block from the kit's PCells through ``layout/kit.py``. Every W, L and
finger count comes from the netlists, and the floorplan is a set of tables in the script. They give
each column's rows from the spine outward, the pieces of each row from left to right with the device
that owns each finger, each row's track order, each column's trunk positions and the heights of the
Metal4 lines. The script stops with the device's name when a device of the netlists is not drawn with
all of its fingers, when the tables draw a device that the netlists lack, and when a device's nets are
not those that its row's tracks carry. A column is as wide as its table says, or as its widest row
where that is wider, and its trunks keep their places about its centre line. A resize that keeps every
finger count therefore redraws from the netlists (the planted fault ``tia_cascode_length`` draws its
longer cascodes in wider TIA columns), and one that changes a finger count stops the script until the
table follows.

The summing node is a pair of Metal4 lines across the middle of the block, sump 1.2 um above the
centre line and sumn 1.2 um below it. We call this pair the spine. Taps 0 to 2 stand above it, and tap
3, the TIA's two halves round their bias column and tap 4 below it. The columns below are drawn upside
down, so every column starts at the spine with the devices that load the summing node (the quads, M5
and M3), and the summing-node trunks stay short.

.. list-table::
   :header-rows: 1

   * - Column
     - Rows from the spine outward
   * - tap 0 to tap 4 (one table, by tap index)
     - quads 1 and 4 beside quads 2 and 3, lower pair (p n p n p), lower pair (n p n p n), Rdeg, tails,
       tails, with Cdeg over the tails
   * - TIA, p half and n half (one table, mirrored)
     - M5, M3, M3, R1, M3 cascode, M4, R2
   * - bias, between the TIA halves
     - the two R3, then an NMOS row (cascode bias, amplifier tail, amplifier pair, tail-bias diode,
       replica), then a PMOS row (replica, cascode-bias diode, amplifier loads)

Each quad is drawn on its drains. Quads 1 and 4 share one 32-finger PCell whose drain stripes are all on
sump, with their sources alternating between ap and an, and quads 2 and 3 share a second one on sumn.
No sump drain lies beside a sumn drain, and a gradient across the row moves quads 1 and 4 against
quads 2 and 3, which offsets the summing node but passes no tap signal at zero weight. The lower pair
is dealt as ten 8-finger units over two rows, so each side has a unit in every one of the five places
across the two rows. The tails are interdigitated on their shared ground source in two 48-finger
PCells, each holding half of each tail with the drains in the order ABBA. The TIA's n half is its p
half mirrored about the bias column, so both sides of the TIA see the same wiring (15.2 and 15.0 fF
on outp and outn).

Every row has its substrate or well tie at its foot, its source and drain tracks on Metal2 over the
active area (or under the devices where they are too short), and its gate tracks above. A track runs
only over its own net's devices and on to its net's trunk. The tables keep an empty track between the
two sides of a pair, and of two rows that carry the same pairs the second takes the reverse order, so
each side gets the outer slot once. Each net of a column has one Metal3 trunk, with two pitches round
either side of a pair. The nets that leave a column (ibias, the supplies and the TIA's bias nets) run
on Metal4 lines at fixed heights near their own tracks, and ibias and vss cross the spine on Metal5
straps at the block's left edge. The tap capacitors lie over the tails and the compensation capacitor
over the R2 rows, away from the summing node. The tap inputs, the weights and the outputs are labelled
on their tracks, and ibias, vdd and vss on their Metal4 lines.

The script was rewritten in this form from one that planned its track order, trunk positions and line
heights itself. The tables hold the decisions that the old script made, so the drawing is the same on
every layer. The shapes differ only at each tap capacitor's top-plate stack, where two overlapping pads
merge into the same metal either way. The figures below compare the CI run of commit eda0c08,
drawn by the old script, with ``signoff run signoff/summer.toml`` on commit 3ea3215. The wiring on the
summing node is the sum of the capacitors on each net in ``build/extracted/summer.spice`` (``signoff
extract signoff/summer.toml summer``).

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - eda0c08
     - 3ea3215
   * - ``sum_bw_extracted`` at tt, GHz
     - 1.639695
     - 1.639695
   * - ``sum_bw_extracted`` at slow, GHz
     - 1.449705
     - 1.449705
   * - ``sum_bw_extracted`` at fast, GHz
     - 1.802717
     - 1.802717
   * - wiring on sump and sumn, fF
     - 217.5 and 217.1
     - 217.5 and 217.1
   * - wiring of the whole block (``summer.wiring_fF``), fF
     - 2380.4
     - 2380.4
   * - area, um
     - 129.5 by 192.5 (24 929 um2)
     - 129.5 by 192.5 (24 929 um2)

DRC and LVS are clean in both runs, and the planted layout fault ``layout_open_via`` (the Via2s of tap
3's sump trunk left out) is caught by LVS in both. The lane's blocks bench at slow on the rewritten
script (``signoff sim signoff/rxlane.toml blocks --corner slow`` on commit 0ad91a7, which draws the
same shapes) gives the same figures as the CI run: 1.450 GHz of bandwidth, 0.29 dB of peaking, 50.9 mV
of headroom and 126.1 fF of circuit load on each pad.

The resizes that led to these sizes are kept in the record "Summing node: resize for the half-swing
line".

Design failures
---------------

Kit resistor named as an ideal one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: a kit resistor instance named ``rdeg`` was read by ngspice as an ideal resistor, which stopped on
an unknown parameter.
Fix: every kit resistor instance name starts with ``x``.

Full-scale gain 0.79
~~~~~~~~~~~~~~~~~~~~
Cause: ten quad drains on each summing node at L = 0.13 um loaded it with about 460 ohm beside 1/gm3.
Fix: the quad and the lower pair moved to longer devices first, and later the lower pair was widened at
L = 0.13 um with a cascoded M3 (see below).

TIA current falling at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: M3's current was set by vdd minus the summing-node level, so at 1.14 V, ss and 100 C it fell to
0.26 mA a side. Headroom dropped to 22 mV, the output common mode to 0.529 V and the bandwidth to
1.399 GHz.
Fix: an error amplifier sets M5 so that the summing node sits at a reference taken from a 1/40 replica
of M3. M3's current now follows the replica at every corner, and the common-mode loop settles a 50 mV
step in about 30 ns.

Positive common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: sensing the TIA output with R2 onto M5, as in Fig. 12.6.4 of the equaliser paper, closes a
positive loop here, because the TIA inverts.
Fix: R2 drives M4 only, and M5 is set by the summing-node loop above.

Error-amplifier offset
~~~~~~~~~~~~~~~~~~~~~~
Cause: M5's gate sat far from the error amplifier's load-diode level, which left the summing node 20 to
28 mV below its reference at slow.
Fix: the load PMOS runs at M5's current density, and the offset is 2 to 3 mV.

Tail current 22% low
~~~~~~~~~~~~~~~~~~~~
Cause: the bias diode sat at Vds 0.33 V while the tails sat near their saturation edge at 0.2 V.
Fix: the diode was resized, giving 0.48 to 0.52 mA a tail over corners.

Bandwidth lost to a wide M3
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: widening M3 for a lower Vsg dropped the bandwidth from 1.97 to 1.09 GHz, because its Cgd sits
across R1.
Fix: a PMOS cascode on M3 brings it back to 1.8 to 1.9 GHz at tt.

Slow operating points
~~~~~~~~~~~~~~~~~~~~~
Cause: every operating point of the characterisation fell back to gmin stepping, 210 s a corner.
ngspice's sensitivity analysis, which would give every tap gain from one point, crashes with the kit's
OSDI devices.
Fix: a ``.nodeset`` near the typical operating point. The gain moves by 0.2% with and without it.

Input capacitance (open)
~~~~~~~~~~~~~~~~~~~~~~~~
Cause: each lower pair's gate overlap to its drain is not bootstrapped by the degeneration, because the
drain is the low-impedance quad source, and it doubles with the pair's width. Half the degeneration also
bootstraps less of the gate. Tap 0's input grew from 140 to 318 fF a side at tt (132 to 306 at slow,
148 to 333 at fast), about 60 fF more than the 240 fF that the delay cell's fixture assumes, and the
zero adds about 15 fF at 1 GHz.
Fix: not yet. A narrower pair costs tail headroom at slow, which is at its 50 mV there already.

Gilbert stack headroom at crossed corners (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the tap DAC's rppd replica resistor sets the level of the quad's sources. With fast resistors it
drops 43 mV, and at ff and 100 C the lower pair's sources sit 83 mV higher, so the lower pair keeps
14 mV above saturation at ss with fast passives and is in triode (-27 mV) at ff, 1.14 V and 100 C,
against the plan's 50 mV (the single-width pair kept 20 and -22 mV). The quad still has 102 to 136 mV
there, so the stack has room and only the split is wrong. Nothing in the Gilbert cell or the TIA moves
that split at one corner alone: the quad's density is tied to the replica's, and a higher quad source
level takes from the quad, which keeps 51 mV at slow.
Fix: not made yet. The quad source level must track the lower pair's source (the input common mode less
the pair's Vgs) in place of the resistor, which is a change to the tap DAC's replica. Note that the
summer's characterisation holds every tap input at 0.7 V, while in the lane x0 sits at 0.583 times the
supply (0.665 V at 1.14 V) and x1 to x4 at the delay cells' common mode, which follows the NMOS
threshold, so the lane's split differs from these figures. The drawn summing node keeps the
schematic's stack, so the change will need a redraw, which the layout script does from the netlists.

Bandwidth lost to the first floorplan's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first drawing of the summing node put every net shared between columns into one Metal2
channel above the tallest column (the TIA, 128 um). Each tap's summing-node trunks climbed about 80 um
beside each other to reach it, the TIA outputs ran 125 um from the M4 row, and the two sides of each
pair lay on neighbouring tracks. Extraction gave 282 fF on each summing-node side (83 fF of it to the
other side) and 85 fF on each output, and the bandwidth at slow fell to 1.22 GHz on the extracted
netlist against 1.60 GHz on the schematic.
Fix: the shared nets run on Metal4 at the height of their own tracks, the TIA rows are ordered so that
the output rows and the summing-node rows sit together, the tracks run over the active area where the
devices are tall enough, each pair keeps an empty track and two trunk pitches between its sides, and
tracks and trunks are 0.3 um wide. The summing node now carries about 177 fF a side and each output
42 fF, and the bandwidth at slow is 1.45 GHz extracted (AC run of the summer with its tap DACs and four
slicers, the same load as the ``sum_ac`` deck).

Lone PCell variants missing from the GDS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: KLayout wrote only the first PCell variant of a layout to GDS when none of them was instantiated.
Fix: ``layout/kit.py``, which every drawn block uses, places every variant in a holder cell before
writing, and drops the holder when it reads the variants back.

Two layout builds at once deleting each other's PCell module
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: on import the kit's PCell library preprocesses some of its modules (``via_stack_code`` among
them) into ``<temp dir>/<module>_pre.py``, a name that every process shares, loads it and deletes it.
The two planted summer faults of the lane configuration are built side by side, and in the CI run of
commit 5302dc9 one build loaded a file that the other had just deleted (FileNotFoundError), so the
fault ``tia_cascode_length`` counted as not caught. The three whole CI runs before it had not hit the
race.
Fix: ``layout/kit.py`` imports the kit's library with its own temporary folder as Python's temp dir.
A test puts a directory of each shared name in the temp dir, so a write there fails, and builds a PCell.

Full-scale gain 2.33 with the doubled taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: doubling the lower pairs doubled the tap Gm (2.76 to 5.50 mS at tt), but the doubled quads also
doubled their output conductance on the summing node (ten quad drains a side at L = 0.13 um, about 6 mS
beside M5's), which took 21% of the TIA's transimpedance. The full-scale gain rose only from 1.49 to
2.33 at tt.
Fix: R1 from 0.9 to 1.35 kohm. A wider M3 (960 um at 1.7 mA) gave 2.95, but at the cost of bandwidth
(next).

Bandwidth 1.33 GHz at slow with the doubled taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: most of the summing node's capacitance is overlap capacitance. At the operating point (tt) each
quad drain adds about 78 fF with its gate overlap, M5's drain about 220 fF at L = 0.26 um, and M3 its
gate and its drain overlap (390 fF at 960 um), the latter multiplied by the cascode node's swing, about
twice the summing node's. Doubling the quads and M5 added about 0.5 pF, and the bandwidth at slow fell from 1.60 to 1.33
GHz. A 960 um M3 brought its overlap with it and a doubled cascode loaded the output node, so slow fell
to 1.21 GHz.
Fix: M3 stays at 480 um. The cascode is halved to 80 um, since its drain is a large share of the output
node. M5 moved to L = 0.13 um at the same W/L, which halves its drain capacitance. The 0.5 pF across each
degeneration resistor lifts the response near 1 GHz. Slow reached 1.75 GHz.

Error-amplifier offset with M5 at L = 0.13 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the amplifier's load diodes stayed at L = 0.26 um and M5's old density, so vbp no longer sat at
their level. The summing node fell below its reference and the quad's margin at slow fell from 51 to
47 mV.
Fix: the load diodes moved to L = 0.13 um at M5's new density (0.38 um each), which restores 51 mV.

M3 near triode behind the narrower cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: a cascode at twice the density needs more Vsg, which the old vbc took from M3. M3 kept 8 mV above
saturation at slow.
Fix: vbc moved down (the cascode-bias diode from 0.5 to 0.35 um), and M4 was widened from 24 to 28 um to
lower the output common mode by 30 mV. M3 and its cascode now keep 36 and 69 mV at slow, and the output
common mode spans 0.56 (fast) to 0.65 V (ff, 1.14 V, 100 C).

Peaking at ff with slow passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the degeneration zero follows the passives (rppd and MIM), while the TIA's poles follow the
transistors. At ff, 1.26 V and -20 C with slow passives the lift comes early against a fast TIA: a
21 um capacitor gave 1.42 dB there (0.79 dB at tt, R1 at l = 5.5 um), and 19.5 um gave 1.16 dB.
Fix: 18.5 um, 0.84 dB there and 0.03 to 0.65 dB at the other six corners.

Tail headroom at ss, 1.14 V and -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: with the lower pair at 320 um its Vgs left the tail 48 mV above saturation there.
Fix: 352 um, 54 mV, for about 15 fF more input capacitance.

Main tap code against the full-scale gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the main tap trained to +28 at tt and slow and +31 at fast on the half-swing line, against the
plan's +27. The firmware's codes follow the ratios of the tap weights, not their scale: the model's
training with the block data of one corner and every weight scaled gives +24 to +28 at tt for gains of
2.2 to 3.4, +26 to +28 at slow for 2.7 to 3.6, and +31 at fast for 3.3, 3.6 and 4.5 (+28 at 4.0). At
fast the first pass scores TAP1 from +25 to +31 within 69 to 74 steps, a flat ridge, and the taps found
after it settle around +31.
Fix: none in the summer. The gain was set by the bandwidth at slow instead (R1 1.35 kohm). With the tt
block data scaled to the old gain of 1.49 the model eye is 41 mV, and the blocks bench gives 110 mV
with the resized summer.

Planted faults after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: with the cascodes at 80 um, L = 1.3 um starves M3 rather than slowing it (half its current): the
full-scale gain at slow falls to 0.22, the response rises 7.9 dB near 1 GHz and falls 3 dB below its
low-frequency value only near 6 GHz, so the bandwidth row no longer fails. R1 with width and length
exchanged is now 66 ohm, close to 1/gm3, and the full-scale gain changes sign, so the characterisation
stops before the model is formed.
Fix: none in the circuit, since a design is not weakened so that a fault gets caught. The patches say
what each fault now does.

Bandwidth lost to the old floorplan after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first floorplan, drawn with the doubled taps, put each tap in a column 62 um wide (set by
its 96-finger tail row), so the five tap columns spread over 320 um, and it drew each quad pair with
sump and sumn drains interleaved. Magic's extraction of that drawing (before the MIM capacitors were
drawn) gave 286 and 291 fF on the two summing-node sides, 35 fF of it between them. A scratch run of
the ``sum_ac`` deck at slow, with capacitors added to the schematic, showed what each node costs from
1.753 GHz: 10 fF on each output took 4.3% of the bandwidth, 100 fF on each summing-node side 3.7%,
and 35 fF between the two sides 2.6%. Part of the load comes with the PCells whatever the floorplan.
Magic gives 0.82 fF from each drain stripe of an 8 um finger to its source stripe, which is about
131 fF on each summing-node side from the quads, 20 fF from M5 and 8 fF on each output from the
cascode.
Fix: the block was redrawn round a summing-node spine (the datasheet's Summing node, drawn section).
The quads are drawn on their drains, so sump and sumn drains never lie side by side (3.3 fF between
the sides), the output node keeps to the last rows of each TIA half, and tracks run only over their
own net's devices. Extraction gives 217 fF on each summing-node side and 15 fF on each output, and the
bandwidth at slow is 1.614 GHz extracted against 1.753 GHz on the schematic. Note that a gradient
across the quad row now shifts quads 1 and 4 against quads 2 and 3, which offsets the summing node but
passes no tap signal at zero weight.

Tie via outside its Metal1
~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the Via1 row on each tie ran in 2 um steps to within 0.6 um of the column's right edge, and in a
16.6 um column the last via stood 0.055 um past the tie's Metal1 (V1.c1).
Fix: the row stops 0.8 um from the edge.

Delay rows at slow with the drawn summer (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the drawn summer loads each tap input with about 20 fF more than its schematic (x1p: 10.5 fF to
vss through the gate lines, tracks and trunk over the substrate, 3.3 to the tap's own sp, 2.6 to ap and
2.3 to x1n). ``signoff sim signoff/rxlane.toml blocks --corner slow`` on commit 3809b6d gives a longest
cell delay of 265.5 ps and a group-delay ripple of 10.46% with the extracted summer, against the
limits of 262.5 ps and 10%, and 258.0 ps and 9.46% with ``--schematic``.
Fix: not made yet. The delay cell's C3 was moved once before to take the drawn summer's load, and it
needs the same for this drawing, unless the tap inputs' wiring can be cut by that much.

Planted cascode fault that no longer built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first table-driven script drew each column at the width its table gives. The planted circuit
fault ``tia_cascode_length`` lengthens the M3 cascodes, so their row no longer fitted the TIA column and
the build stopped, and a fault whose build stops is not caught.
Fix: a column is as wide as its table says or as its widest row with 0.5 um a side, whichever is wider,
and its trunks keep their places about its centre line. The patched netlist draws 132.5 um wide and
matches in LVS, and the CI run of commit b4d97b1 caught the fault on ``model_eye``.
