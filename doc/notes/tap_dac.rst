Tap DAC layout
==============

The tap DAC is drawn by ``layout/tap_dac.py`` (``make layout-tap-dac``) from ``circuits/tap_dac.spice``
with the kit's PCells, in the rows, tracks and trunks of the summing node's script. Every size is read
from the netlist, and the script stops if a device of the netlist is not drawn with all of its fingers.
The block is one column of four rows, 46.9 x 79.5 um (3730 um2):

.. list-table::
   :header-rows: 1

   * - Row (from the foot)
     - Contents
   * - 1 and 2
     - the unit array: 96 PMOS unit fingers (1 um, L = 0.5 um) on vbp and vdd, and a dummy at each end
   * - 3
     - PMOS: a sign switch pair on plus, the five steering pairs, the code inverters' PMOS, the other
       sign switch pair on minus
   * - 4
     - NMOS: the two replica diodes on rep, the replica resistor, the ibias mirror and the code
       inverters' NMOS

As in the summing node, each row has its tie at its foot, its source and drain tracks on Metal2 below
the devices and its gate tracks above them, and every net has one vertical Metal3 trunk. The ports
are labelled on Metal3 at the top end of their trunks.

.. image:: ../plots/tap_dac_layout.png

Unit array
----------

The reference diode (32 units), the 32-unit source, the five binary sources (16 to 1) and the spare
unit are one array of unit fingers, since they share the gate vbp and the source vdd. Each row is a
single PCell of 50 fingers (w = 50 um, ng = 50), so the diffusion runs unbroken from dummy to dummy and
every unit has a gate on either side. LVS merges the fingers of each device back into the netlist's
device (``xsrc16`` is 16 fingers on d4, wherever they stand).

A drain stripe serves the two fingers beside it, so the units are dealt in drain pairs between shared
vdd stripes. Both rows carry the same sequence of 23 pairs, mirrored about the row centre, with the
4-unit source's pair (one a row) in the middle. Every weight with two or more units therefore has its
centroid at the centre of the array, in both directions, and the binary weights are spread among the
reference and the 32-unit source:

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

Wiring capacitance
------------------

Magic's extraction (``signoff extract signoff/tap_dac.toml tap_dac``) gives 364.7 fF of wiring in all,
which falls on the nets as follows (each coupling capacitor counted on both of its nets):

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
wn, which the summer's quad gates load far more. wp carries twice the wiring of wn because its track
is the lowest of the switch row (the two sides of a pair are laid apart), so the Metal1 drops from its
drain stripes cross the row's other source and drain tracks, 18 fF to plus and 15 fF to minus.

Tap weight steps
----------------

The ``tap_steps`` bench (``benches/tap_steps.sp``, in ``signoff/tap_dac.toml``) drives tap 1 of the
extracted summer from the extracted tap DAC, with the other four tap DACs at code 0 and the four slicers
on the TIA output, and steps tap 1 through all 63 codes in one ngspice run, setting the code sources
with ``alter``. Each weight is the DC gain from tap 1's input to the TIA output, from two operating
points at +20 and -20 mV differential around 0.7 V, as the blocks bench takes it. The row holds the
smallest step against the mean step over the range. The steps grow from the centre of the range to
its ends (at tt 0.69 LSB near code 0 and 2.38 LSB from +30 to +31), because the quad's weight rises
faster than linearly with its control voltage.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - step_min_lsb, extracted
     - 0.6855
     - 0.6323
     - 0.6943
   * - step_min_lsb, schematic
     - 0.6855
     - 0.6323
     - 0.6943
   * - step_max_lsb, extracted
     - 2.375
     - 2.650
     - 2.315
   * - step_max_lsb, schematic
     - 2.375
     - 2.650
     - 2.315
   * - full-scale weight, extracted
     - 3.072
     - 2.719
     - 3.314

The figures come from ``signoff sim signoff/tap_dac.toml tap_steps`` and the same with
``--schematic``. The summer and the tap DACs are extracted in the first, and the slicers are schematics
in both. Extraction adds only capacitance, so at DC the two differ only by the drawn junctions, and the
figures agree to the digits shown (step_min_lsb within 3e-6, the full-scale weight within 2e-5). Until
the slicer is drawn, ``signoff run signoff/tap_dac.toml`` judges the row only in its item
``tap_step_extracted/schematic`` (the same run, 0.632 LSB at slow) and leaves the row itself failing.
The whole run took 10.1 minutes with two cores (``-j 2``), 16.6 CPU minutes, most of it the three
corners of the deck.

On the schematics at tt we compared the deck's 63 weights with the blocks bench's tap 1 weights
(``rxlane.blocks.summer.characterise`` on ``spice.Corner.local("tt", ...)``). They agree within
4.8e-4 of the full-scale weight and the steps within 0.015 LSB, which is the blocks bench's own
convergence at ngspice's default reltol (next section). The deck run at the default reltol gives the
blocks bench's weights within 1.3e-6.

Weights at the default tolerance
--------------------------------
Cause: at ngspice's default reltol (1e-3) each operating point stops within about 5e-4 of the
full-scale weight. At tt on the schematics the largest step came out at 2.3708 LSB from the starting
levels and 2.3754 LSB from gmin stepping, and the full-scale weight at 3.0715 and 3.0721.
Fix: the deck sets reltol to 1e-5. The operating points from the starting levels then give 3.0721
and 2.3754 LSB, a DC sweep of the code 3.0721 and 2.3755 LSB, and the run takes no longer.

Code swept as a DC sweep
------------------------
Cause: sweeping the code as a voltage through a DC sweep, so that each point starts from the code
before, halved the run at tt (23 against 53 s on the schematics, 3.7 against 7.2 minutes extracted),
but at fast the extracted run took over 15 minutes, where the operating points from the starting
levels take 6.
Fix: none kept. The deck sets each code with ``alter`` and solves each operating point from the
starting levels.

First floorplan too tall
------------------------
Cause: the first drawing gave each group of devices its own row (steering switches, sign switches,
inverter PMOS, inverter NMOS with the mirror, replica diodes, replica resistor). Every row carries its
tie and a track for each of its nets, so the block was 46.1 x 110.1 um (5077 um2), as large as a fifth
of the summing node, for about 200 um2 of devices.
Fix: the PMOS devices above the array share one row and the NMOS devices and the resistor another,
which gives 46.9 x 79.5 um (3730 um2).
