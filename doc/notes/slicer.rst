Slicer and threshold DAC
========================

The slicer decides each bit. A static preamplifier adds the threshold to the input. The input pair
(inp, inn) and a copy of it on the threshold DAC's outputs (refp, refn) share their loads, and each of
the four devices has its own rppd to vss, so the threshold is v(refp) - v(refn) whatever the common
mode. A cascode on the preamplifier's drains keeps the latch's clock step off the inputs. A StrongARM
latch on op and on evaluates while ck is high and resets while it is low, and each latch node drives a
small inverter, which sets q and qb through a pull-up and a pull-down. A weak keeper holds q and qb
through the reset phase. The threshold DAC (``circuits/thr_dac.spice``) sets v(refp) - v(refn) by sign
and 8-bit magnitude, about 0.95 mV a code, and keeps the common mode of refp and refn fixed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - inp, inn
     - input
     - the TIA's output, common mode 0.55 to 0.75 V
   * - refp, refn
     - input
     - the threshold DAC's output, common mode 0.60 to 0.70 V at code 0
   * - ck
     - input
     - 0 to vdd, high to evaluate and low to reset
   * - q, qb
     - output
     - 0 to vdd, q high when v(inp) - v(inn) exceeds v(refp) - v(refn), held through the reset phase
   * - vdd
     - supply
     - 1.2 V (1.14 V at slow, 1.26 V at fast)
   * - vss
     - supply
     - 0 V, also every NMOS bulk and the rppd bodies

The rows that bind the slicer and their figures are below, all on the netlist of commit 9a1df20. The
extracted figures come from the slicer's layout (commit 8613a1c, which draws the same shapes as the
layout of the CI run of commit eda0c08), and the schematic ones from ``signoff sim signoff/slicer.toml
slicer_resolve --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - Row or budget
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - ``slicer_resolve_extracted``, 1 mV resolved, ps
     - at most 350 (pending)
     - 369.1
     - 539.7
     - 253.3
     - ``signoff run signoff/slicer.toml``, extracted
   * - the same on the schematic, ps
     -
     - 326.9
     - 484.6
     - 228.2
     - resolve deck, schematic
   * - resolve time for 1 mV in the lane, ps
     - at most 350 at slow (pending)
     - 369.1
     - 551.3
     - 250.9
     - blocks bench, CI run of commit eda0c08, extracted
   * - kickback, single side, mV
     - at most 5
     - 2.01
     - 1.31
     - 2.98
     - blocks bench, CI run of commit eda0c08, extracted
   * - signed raw offset, standard deviation over 20 samples, mV
     - at most 8 (pending)
     - 10.1
     -
     -
     - offset bench, extracted (layout of commit 8a7aa34)
   * - supply current, averaged over three clock periods, uA
     -
     - 493.6
     - 463.2
     - 545.6
     - resolve deck, schematic
   * - wiring on each input (inp, inn), fF
     -
     - 5.7
     -
     -
     - ``signoff extract signoff/slicer.toml slicer``
   * - area, um2
     -
     - 3848
     -
     -
     - ``signoff run signoff/slicer.toml``

The resolve deck reruns by hand at one corner with ``signoff sim signoff/slicer.toml slicer_resolve
--corner slow`` (add ``--schematic`` for the schematic) after ``python3 layout/slicer.py
build/gds/slicer.gds``, and the whole sign-off with ``signoff run signoff/slicer.toml -j 2``.

The deck ``benches/slicer_resolve.sp`` drives the slicer as the blocks bench does. The inputs come from
the TIA's output common mode through its output resistance, and the thresholds from the threshold
DAC's DC output resistance at code 0 with its output capacitance at 1 GHz (its switches and
decoupling capacitor). The clock comes from a 50 ohm source with 30 ps edges through the blocks
bench's inverter pair, and each output drives the retiming flop's input stage and 5 fF of wire. The
input steps between +1 mV and -1 mV in every reset phase, and ``resolve_ps`` is the later of the two
delays from the clock's mid-swing to q's, q rising after the +1 mV edge and falling after the -1 mV
edge. A wrong decision leaves q still, so the measure finds nothing and the run fails.

The row ``slicer_resolve_extracted`` is out of reach for this StrongARM at 1.14 V and 100 C, since even
a +-50 mV input takes about 346 ps at slow on the schematic. The record of the slicer's resolve-time
attempts holds four attempts, and the slicer's history record holds the resize and the earlier
netlists and drawings.

Layout
------

``layout/slicer.py`` draws the slicer with the kit's PCells and the drawing primitives of
``layout/kit.py``, reading every size from ``circuits/slicer.spice``. The floorplan is a table in the
script: each row names its devices from the axis outward, each left device beside its mirror image on
the right, and the device on the axis, if any. The script stops when a netlist device is not placed
with all its fingers or a placed one is not in the netlist, when a right device's nets are not the
images of its left device's (through the script's table of net images, inp/inn, refp/refn, q/qb and
the internal nets), and when a row has a net that its track table lacks.

.. image:: ../plots/slicer_layout.png

The block is mirrored about a vertical axis, which carries the clock's trunk and the clocked tail.
From the bottom, the rows are:

.. list-table::
   :header-rows: 1

   * - Row (script name)
     - Devices
   * - bias
     - the vcas divider's 10 um upper resistor on the axis
   * - resistors
     - the 60 um lower resistor of the divider on the axis, then the loads, the input degeneration and
       the threshold degeneration, each standing beside its image. Every resistor is aligned at the
       top of the row, so the signal ends sit at their tracks under the quads
   * - quads_a, quads_b
     - the input and threshold pairs, each device halved: A C | D B over B D | C A, so both pairs
       share their centroid on the axis. The cascodes are halved the same way at the outer ends,
       each half on the side that holds the quad devices on its source, so cp and cn stay within a
       row. The vcas capacitor is halved at the outer ends of the second row
   * - tail
     - the clocked tail on the axis
   * - pair_a, pair_b
     - the latch's input pair in one PCell a row across the axis, drains exchanged from one row to
       the other, so the pair shares its centroid too
   * - core
     - the cross-coupled pairs, resets and latch-node buffers: NMOS round the axis, PMOS outside them
       in a well of their own on each side
   * - logic
     - the inverters, set-reset drivers and keepers, arranged as the core

The core and logic rows are drawn upside down, gate tracks under the devices. The buffers' outputs
(setn, setp) then leave the core on its top tracks right under the logic's gate tracks, and the
reset gates face the tail, which shortens the clock's trunk. In the logic row every device sits on
the side of the net on its gate, so setnb and setpb stay on their own side and only q and qb cross
the axis (q is already loaded by the retiming flop and its wire, so its wiring costs less delay per
fF than setnb's). Each inverter sits at the well boundary next to the driver that it feeds, and the
keepers are outermost.

Each row has its source and drain tracks (Metal2) under the active area (over it in the tail and pair
rows) and its gate tracks above it, in the order of the row's track table. A track slot holds a net
on the left and its image at the same height on the right, so the two halves are mirror images in
every layer up to Metal3, vias included, which a test checks on the GDS. A net with tracks in more
than one row or on both sides has a Metal3 trunk, from a table of trunk places 0.8 um apart, at the
mirror place of its image's. Trunks whose rows do not overlap share a place, and each sits near its
net's innermost stripe or gate, which keeps the straps short. A net with devices on both sides (the
latch nodes, q and qb, the preamplifier outputs, the nets of the quads) crosses the axis once, on a
Metal4 strap at a height given in the script, at least 0.8 um from the next. A trunk that passes
under the strap of a net but not under its image's is drawn on under both, so the two sides see the
same coupling. Ports are labelled on Metal3 trunks in the top cell.

The nets carry the wiring below, each side summed over every coupling in the extracted netlist
(``signoff extract signoff/slicer.toml slicer``):

.. list-table::
   :header-rows: 1

   * - Net (each side)
     - Wiring, fF
   * - latn, latp
     - 7.1
   * - setn, setp
     - 5.1
   * - setnb, setpb
     - 3.1
   * - q, qb
     - 7.5
   * - dn, dp
     - 7.9
   * - op, on
     - 21.4
   * - cp, cn
     - 10.4
   * - ck
     - 8.2
   * - tail
     - 9.1

The inputs inp and inn carry 5.7 fF each, refp and refn 5.5 and 5.6 fF, and vcas 30.0 fF. The latch
nodes, their sources, the set nodes and q/qb match their images within 0.04 fF in every coupling. The
preamplifier nodes match less well (up to 1 fF on the degeneration nodes), because the Metal4 straps
of the quad rows pass over one side's tracks. Those nodes are driven by the static preamplifier and do
not regenerate. op and on are the longest nets, from the loads through both quad rows to the pair on
the tail, and 5.8 fF of their 21.4 fF is to each other, as their trunks run side by side.

The drawing adds 25 to 55 ps to the schematic's figures. With every wiring capacitor taken out of the
extracted netlist it resolves in 275 ps at tt, so the difference is all wiring: the latch nodes cost most (59 ps at tt), then
setn/setp (30), dn/dp (20) and q/qb (17) (scratch runs of the deck on edited copies of the extracted
netlist). The wiring of op and on, on the other hand, shortens the deck's figure: taken out alone, the
deck took 375 against 367 ps at tt and 566 against 536 ps at slow, because the deck alternates its
input and the previous decision's kick on op and on leans towards the next one. With the input held
for two edges at a time (+, +, -, -, a scratch copy of the deck), the extracted slicer decided every
+-0.5 mV bit correctly at tt, slow and fast and every +-1 mV bit at slow, with q at most 60 mV from its
rail on a repeated bit.

The script was rewritten from one that found the mirror images, the row order and the trunk places
itself into the tables above. It draws the same shapes, so every extracted figure is unchanged:

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - Corner
     - Before (CI run of commit eda0c08)
     - Now (layout of commit 8613a1c)
   * - ``slicer_resolve_extracted``, ps
     - tt
     - 369.146
     - 369.146
   * - ``slicer_resolve_extracted``, ps
     - slow
     - 539.671
     - 539.671
   * - ``slicer_resolve_extracted``, ps
     - fast
     - 253.347
     - 253.347
   * - blocks bench ``slicer_resolve_ps``, ps
     - slow
     - 551.295
     - 551.295
   * - blocks bench ``slicer_resolve_ps``, ps
     - fast
     - 250.913
     - 250.913
   * - blocks bench ``slicer_kickback_mv``, mV
     - slow
     - 1.31318
     - 1.31318
   * - blocks bench ``slicer_kickback_mv``, mV
     - fast
     - 2.97614
     - 2.97614
   * - ``slicer.wiring_fF``, fF
     -
     - 254.4
     - 254.4
   * - wiring on inp / inn / refp / refn, fF
     -
     - 5.667 / 5.660 / 5.508 / 5.627
     - 5.667 / 5.660 / 5.508 / 5.627
   * - size, um
     -
     - 26.0 x 148.0
     - 26.0 x 148.0

The new column comes from ``signoff run signoff/slicer.toml -j 2`` (DRC clean, LVS match of 42 devices
and 9 ports, the planted fault with the pair's drains crossed caught by LVS) and from ``signoff sim
signoff/rxlane.toml blocks --corner CORNER``. The input wiring comes from ``signoff extract
signoff/slicer.toml slicer`` on each layout.

Design problems
---------------

Threshold pair off the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first threshold pair (1.6/0.5 um, references at 0.85 V) drifted in gain from 0.63 to 0.46
over the range. Its replacement, an exact copy of the input pair on the shared clocked tail, had a gain
of one only when the reference common mode equalled the input's: 1.9 at 0.55 V and 0.76 at 0.75 V.
Fix: a static preamplifier in which each of the four input devices has its own rppd degeneration, so its
transconductance stays near 1/R at any common mode. The threshold over the reference difference is now
0.93 to 1.14 for an input common mode of 0.53 to 0.75 V at every corner.

SR latch on the latch nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: a NAND SR latch wired to the StrongARM's latch nodes loaded them differently after each decision,
which gave 17 mV of hysteresis. A NOR latch behind buffers was slow (146 ps from set to q).
Fix: each latch node drives a small inverter, which drives q and qb through a pull-up and a pull-down,
with a weak keeper holding the state through the reset phase.

DAC major-code step
~~~~~~~~~~~~~~~~~~~
Cause: switches of one size gave a 0.25 mV step at code 127 to 128 instead of about 0.9 mV.
Fix: the switches scale with their current sources.

DAC device count
~~~~~~~~~~~~~~~~
Cause: decoding each bit with its own NAND logic made about 180 devices and 6 to 9 s a transient.
Fix: the bits steer into a shared node that the sign bit sends to refp or refn (about 70 devices).

Double-tail latch
~~~~~~~~~~~~~~~~~
Cause: a double-tail comparator with NMOS integrator nodes took 415 to 467 ps to resolve 1 mV at tt,
slower than the StrongARM. A second one, with a PMOS-tailed latch stage and its q pull-downs on the
latch outputs, resolved 1 mV in 360 ps at slow on the schematic but decided repeated bits wrongly: the
pull-downs loaded the two outputs differently with q high and q low while both rose together.
Fix: none kept. The StrongARM stays behind the preamplifier. The record of the slicer's resolve-time
attempts gives the figures.

Kickback
~~~~~~~~
Cause: the clocked tail pulled the input pair's sources down by 0.4 V each cycle, and the gate capacitance
coupled 33 to 43 mV onto each input through a few hundred ohm. Behind the preamplifier the kickback was
still 5.1 to 13.9 mV, because the latch tail pulls the preamplifier outputs down by about 0.3 V and the
input devices' drain capacitance carried that step to the inputs.
Fix: a cascode on the preamplifier's drains, its gate held at six sevenths of vdd by a divider and a
MOS capacitor. The single-side kickback is now 2.0, 1.3 and 3.0 mV at tt, slow and fast in the blocks
bench (CI run of commit 81fb5d7, slicer extracted), and at most 2.4 mV in the resolve deck on the
schematic, whose source resistance is higher.

Resolve time at the slow corner (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: at 1.14 V, ss and 100 C both latch nodes hang near the inverter trip point with a regeneration
time constant near 48 ps, and the latch's input pair pulls with its gate at only about 0.5 V. Even a
+-50 mV input took 346 ps to reach q at slow on the schematic.
Fix: partial. The cascoded preamplifier at half the resistance, twice the tail and latch pair and
stronger output stages bring 1 mV to 485 ps at slow on the schematic and 540 ps drawn, against 551 and
no decision before.
The row needs a faster latch structure. The record of the slicer's resolve-time attempts holds the
four attempts.

Offset bench stopped in some mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: about one sample in four stopped on "timestep too small" at the DAC bias node. While the latch sat
balanced within a few microvolts, the time step grew to 190 ps, the next Newton iterate went far out of
range and the device model returned NaN.
Fix: the offset deck limits the step to 20 ps in the calibration transients and 10 ps in the input
searches. A 20-sample run then had no failure, and 2, 5 and 10 ps steps give the same raw offset.

Clock coupling unequal on the latch nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the first drawn slicer gave each net and its image their own tracks at different heights, so
Metal1 lines from the clock's devices crossed one latch node's track and not the other's. The clock
coupled 0.07 fF more into one latch node than into the other (1.95 against 2.02 fF), the extracted
slicer's threshold lay at -4.3 mV at tt, and a +-1 mV input always gave the same decision.
Fix: track slots that hold a net on the left and its image on the right at the same height, one Metal4
strap where a net crosses the axis, and trunks drawn on under both straps of a pair. The extracted
slicer now resolves a +-0.5 mV input at tt (486 ps), though not +-0.2 mV, and no mirrored pair of
coupling capacitances of the latch nodes, their sources, the tail or the clock differs by more than
0.04 fF (the tail to op and on, and to dn and dp).

Latch nodes not restored in the reset phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: the 1 um reset PMOS restore the latch nodes within the 500 ps reset phase only while their
wiring stays small. Where it did not, a node that had fallen was still about 2 mV low at the next
clock edge and the extracted slicer repeated its previous decision at tt. Drawings within about 1 fF
of each other on the latch nodes differed in this way: the core in an NMOS row and a PMOS row (6.6 fF
a latch node, but 9.1 fF on dn and dp and 8.0 fF on setn and setp), and the core in one row with a
spare slot between the latn and latp tracks (7.6 fF, 1.5 fF of it to ck), gave no decision at tt, while the
same row without that slot resolved in 473 ps.
Fix: the core in one row with both kinds, which keeps each latch node within one row, and each trunk
as near its innermost stripe or gate as it goes, which shortens the straps (7.0 fF a latch node, 446
ps at tt). In a scratch run on the extracted netlist of the drawing with the spare slot, which gave no
decision at tt, the four reset PMOS widened to 2 um made it resolve in 512 ps (a trial, not a netlist of
record). The netlist now has 2 um resets.

Decision memory of the drawn slicer at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: with the cascode and 5 kohm preamplifier loads (commit 404cc69), the drawn slicer at slow decided
repeated +-0.5 mV bits wrongly, and the lane bench at slow stopped in the clocking's sampling search,
whose outcomes changed back and forth over 25 ps of input timing. Each decision kicks op and on apart,
and through 5 kohm and their wiring that kick had not faded by the next clock edge. The resolve deck
alternates its input, so it hid the lean.
Fix: the preamplifier's load and degeneration resistances halved at the same device sizes (commit
9a1df20). The drawn slicer then decided repeated +-0.5 mV bits at every corner, and the lane at slow ran
with every bit correct.

Extracted slicer unresolved at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: on the schematic a 1 mV input resolved in 551 ps at slow, after the 500 ps evaluation phase had
ended, and the first drawing added about 90 ps (90 at tt, 58 at fast), so at slow the latch was still
far from resolved when the clock fell.
Fix: the 2 um resets and the stronger buffers, which their wiring slows less, and a drawing with the
core and logic rows flipped so the set nodes stay short. The drawn slicer resolves 1 mV at slow in
539.7 ps.

Planted crossed drains stopped by the track check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cause: in the first table-driven script each track slot took the left half of the net that the table
names. The planted fault ``slicer_pair_drains_crossed`` puts the tail pair's left half on dp where the
table says dn, so the script's own check stopped the build, and a fault whose build stops is not caught.
Fix: a slot takes the named net's left half, or its image's where only that is in the row, and the
mirror half on the right. A net that no slot of the row holds still stops the build, and the fault now
reaches LVS, which finds dn and dp wired differently.
