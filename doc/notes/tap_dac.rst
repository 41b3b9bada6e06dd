Tap DAC
=======

The tap DAC sets the weight and sign of one Gilbert tap of the summing node. It is a binary-weighted PMOS
current DAC. A mirror copies ibias into a PMOS diode of 32 units, so every unit source on its gate vbp
carries 1.56 uA. The 32-unit source always feeds the node plus and a spare unit always feeds minus. Each
binary source (16, 8, 4, 2 and 1 units) is steered to plus when its magnitude bit is high and to minus
when it is low, so plus carries 32 + m units and minus 32 - m, where m is the magnitude. The sign
switches pass plus to wp and minus to wn while s is low, and swap them while s is high.

wp and wn each flow into an NMOS diode that is a replica of the tap's quad devices at their current
density. The two diodes share the source node rep, which the rppd resistor xrrep (about 4.5 kohm) holds
near 0.45 V, the level of the quad's sources. The diode voltages drive the quad gates, so the difference
between the two sides' units steers the quad's current, and the tap weight follows m with the sign of
s. At magnitude 0 both sides carry 32 units and the weight is exactly zero for either sign.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``s``
     - in
     - CMOS, static
     - sign, high is negative
   * - ``m4`` to ``m0``
     - in
     - CMOS, static
     - magnitude, ``m4`` the most significant bit (16 units)
   * - ``wp``, ``wn``
     - out
     - a diode voltage above rep
     - gate voltages of the tap's quad
   * - ``ibias``
     - in
     - 50 uA into the block
     - reference current, into the NMOS diode xbiasn
   * - ``vdd``
     - supply
     - 1.2 V (1.14 and 1.26 V at slow and fast)
     -
   * - ``vss``
     - ground
     -
     -

Rows and budgets
----------------

The tap DAC has one row, ``tap_step_extracted``: the smallest step of tap 1's weight from code to code,
over -31 to +31, must be at least 0.5 of the mean step. The extracted figures come from ``signoff run
signoff/tap_dac.toml -j 3`` on the layout of commit c480c12 (SIGNOFF PASS), and the schematic figures
from ``signoff sim signoff/tap_dac.toml tap_steps --schematic`` on commit c27aeb8, whose circuits and
benches are the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bar
     - tt
     - slow
     - fast
   * - smallest step against the mean step, extracted (LSB)
     - at least 0.5
     - 0.6855
     - 0.6323
     - 0.6943
   * - smallest step against the mean step, schematic (LSB)
     -
     - 0.6855
     - 0.6323
     - 0.6943
   * - largest step against the mean step, extracted (LSB)
     -
     - 2.375
     - 2.650
     - 2.315
   * - full-scale weight, extracted
     -
     - 3.072
     - 2.719
     - 3.314

The schematic and the extracted figures agree to the digits shown (step_min_lsb within 3e-6, the
full-scale weight within 2e-5), because extraction adds only capacitance and at DC the two differ only
by the drawn junctions. The same run gives the block's budgets, which have no bar: an area of 3730
um2 (46.9 x 79.5 um) from LVS and 364.7 fF of wiring from the extraction.

The deck can be rerun by hand from the project's root, once ``build/gds`` holds the summer, the slicer
and the tap DAC (``python3 layout/tap_dac.py build/gds/tap_dac.gds``):

.. code-block:: sh

   signoff sim signoff/tap_dac.toml tap_steps --corner tt
   signoff sim signoff/tap_dac.toml tap_steps --corner tt --schematic

Each corner takes 6 to 8 minutes extracted on one core.

Tap weight steps
~~~~~~~~~~~~~~~~

The ``tap_steps`` bench (``benches/tap_steps.sp``) drives tap 1 of the extracted summer from the
extracted tap DAC, with the other four tap DACs at code 0 and the four extracted slicers on the TIA
output, and steps tap 1 through all 63 codes in one ngspice run, setting the code sources with
``alter``. Each weight is the DC gain from tap 1's input to the TIA output, from two operating points
at +20 and -20 mV differential around 0.7 V, as the blocks bench takes it. The steps grow from the
centre of the range to its ends (at tt 0.69 LSB near code 0 and 2.38 LSB from +30 to +31), because the
quad's weight rises faster than linearly with its control voltage.

On the schematics at tt we compared the deck's 63 weights with the blocks bench's tap 1 weights
(``rxlane.blocks.summer.characterise`` on ``spice.Corner.local("tt", ...)``). They agree within
4.8e-4 of the full-scale weight and the steps within 0.015 LSB, which is the blocks bench's own
convergence at ngspice's default reltol (see the design failures below). The deck run at the default
reltol gives the blocks bench's weights within 1.3e-6.

Floorplan
---------

``layout/tap_dac.py`` draws the block from ``circuits/tap_dac.spice`` with the kit's PCells and the
shared primitives of ``layout/kit.py``. Sizes are read from the netlist, and the floorplan, the array's
deal, the track order of every row and the trunk order are tables at the top of the script. The script
stops if a device of the netlist is not drawn exactly once with all its fingers, if a drawn name is not
in the netlist, or if a row's devices wire a net that its track lists do not hold (or the reverse). The
block is one column of four rows, 46.9 x 79.5 um (3730 um2):

.. list-table::
   :header-rows: 1

   * - Row (from the foot)
     - Tie
     - Contents, left to right
   * - 1 and 2
     - ntap1
     - the unit array: 96 PMOS unit fingers (1 um, L = 0.5 um) on vbp and vdd, and a dummy at each end
   * - 3
     - ntap1
     - the sign switches on plus, the five steering pairs, the code inverters' PMOS, the sign switches
       on minus
   * - 4
     - ptap1
     - the two replica diodes on rep, the replica resistor, the ibias mirror, the code inverters' NMOS

.. image:: ../plots/tap_dac_layout.png

Each row has its tie at its foot, its source and drain tracks on Metal2 under the devices and its gate
tracks above them. Every net that has more than one track, and every port, has one vertical Metal3
trunk, and the ports are labelled on Metal3 at the top track of their trunks. The trunks are one pitch
(1 um) apart and centred in the block, with an empty slot beside wp and beside wn. The picture is
drawn by ``python3 layout/tap_dac.py build/gds/tap_dac.gds --plot doc/plots/tap_dac_layout.png``.

Unit array
~~~~~~~~~~

The reference diode (32 units), the 32-unit source, the five binary sources (16 to 1) and the spare
unit are one array of unit fingers, since they share the gate vbp and the source vdd. Each row is a
single PCell of 50 fingers (w = 50 um, ng = 50), so the diffusion runs unbroken from dummy to dummy and
every unit has a gate on either side. LVS merges the fingers of each device back into the netlist's
device (``xsrc16`` is 16 fingers on d4, wherever they stand).

A drain stripe serves the two fingers beside it, so the units are dealt in drain pairs between shared
vdd stripes. Both rows carry the same sequence of 23 pairs, mirrored about the row centre, with the
4-unit source's pair (one a row) in the middle. Every weight with two or more units therefore has its
centroid at the centre of the array, in both directions, and the binary weights are spread among the
reference and the 32-unit source. The script holds the deal as written in this table:

.. list-table::
   :header-rows: 1

   * - Position
     - Row 1
     - Row 2
   * - end finger
     - dummy on d1
     - dummy on minus
   * - lone finger
     - 2-unit source (d1)
     - spare unit (minus)
   * - 23 pairs
     - R P 16 R P 8 R P 16 R P 4 P R 16 P R 8 P R 16 P R
     - the same
   * - lone finger
     - 1-unit source (d0)
     - 2-unit source (d1)
   * - end finger
     - dummy on d0
     - dummy on d1

R is a pair of the reference diode, P of the 32-unit source, and 16, 8 and 4 are pairs of the binary
sources. A lone finger can stand only at a row end, because its drain stripe has a unit on one side
alone. The 2-unit source has one pair, which does not divide between two rows, so it is drawn as two
lone fingers at opposite corners, which keeps its centroid at the centre. The 1-unit source and the
spare unit take the other two corners. The dummy beyond each lone finger lies between two stripes of
that finger's drain and has its gate on the same net, so it is off and LVS drops it as shorted. A
dummy with its gate on vdd would be an extra device from the drain to vdd.

Switches, inverters and replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each sign switch pair shares its source (plus or minus) in one PCell of 24 fingers, its drain pairs in
the order ABBA three times, so wp and wn have a common centroid within the pair. The steering pairs
of bits 4 and 3 are drawn the same way on their own sources (d4 and d3, in the orders ABBA and AB). The single-finger devices go
two to a PCell on a shared source stripe: the steering pairs of bits 2 to 0, the inverters on vdd and
vss, and the ibias mirror on vss. The replica diodes share rep in one PCell (drain pairs AB), and the
resistor stands beside them with its rep end at the foot.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extraction of that run (``signoff extract signoff/tap_dac.toml tap_dac`` gives the same netlist in
seconds) holds 364.7 fF of wiring in all, which falls on the nets as follows (each coupling capacitor
counted on both of its nets):

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - wp
     - 50.5
   * - wn
     - 23.6
   * - vbp
     - 71.7
   * - ibias
     - 8.5
   * - s, m4 to m0
     - 12.6 to 20.8
   * - vdd
     - 113.0
   * - vss
     - 57.3

The codes are static during a transient, so the only wiring that bears on the lane is that of wp and
wn, which the summer's quad gates load far more. wp carries twice the wiring of wn because its track is the lowest of the switch row, so the
Metal1 drops from its drain stripes cross the row's other source and drain tracks, 18 fF to plus and
15 fF to minus.

Against the earlier drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script was rewritten on ``layout/kit.py`` with the rows, track order and trunks of the earlier
script (which drew with the summing node's rows and trunks) written down as tables. The two GDS files
hold the same shapes, moved by (0.4, -2.0) um so that the block starts at the origin. The figures
before are those of the CI run of commit eda0c08, and the largest step before is from a rerun of
``signoff run signoff/tap_dac.toml -j 3`` on the layout of that commit. The figures after are from the
run of commit c480c12 named above.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - tap_step_extracted (LSB)
     - 0.685542
     - 0.685542
     - 0.632309
     - 0.632309
     - 0.694288
     - 0.694288
   * - step_max_lsb
     - 2.3754
     - 2.3754
     - 2.6496
     - 2.6496
     - 2.3154
     - 2.3154
   * - tap_dac.wiring_fF
     - 364.7
     - 364.7
     -
     -
     -
     -
   * - tap_dac.area_um2
     - 3730.4
     - 3730.4
     -
     -
     -
     -

The earlier floorplans and their figures are kept in the record of the tap DAC's layout history.

Design failures
---------------

Weights at the default tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: at ngspice's default reltol (1e-3) each operating point stops within about 5e-4 of the
full-scale weight. At tt on the schematics the largest step came out at 2.3708 LSB from the starting
levels and 2.3754 LSB from gmin stepping, and the full-scale weight at 3.0715 and 3.0721.

Fix: the deck sets reltol to 1e-5. The operating points from the starting levels then give 3.0721
and 2.3754 LSB, a DC sweep of the code 3.0721 and 2.3755 LSB, and the run takes no longer.

Code swept as a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~

Cause: sweeping the code as a voltage through a DC sweep, so that each point starts from the code
before, halved the run at tt (23 against 53 s on the schematics, 3.7 against 7.2 minutes extracted),
but at fast the extracted run took over 15 minutes, where the operating points from the starting
levels take 6.

Fix: none kept. The deck sets each code with ``alter`` and solves each operating point from the
starting levels.
