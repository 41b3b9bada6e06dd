Tap DAC layout history
======================

This record keeps the earlier floorplans of the tap DAC and the figures of the runs that judged them. The
block document of the tap DAC describes the layout as it is drawn now.

Drawn in the summing node's rows
--------------------------------

The tap DAC was first drawn by ``layout/tap_dac.py`` from ``circuits/tap_dac.spice`` with the kit's
PCells, in the rows, tracks and trunks of the summing node's script, which it imported as a library.
Every size was read from the netlist, and the script stopped if a device of the netlist was not drawn
with all of its fingers. The unit array's deal was found by a routine that spread each weight's pairs
evenly along the row, and the track and trunk order came from the summing node's rules (the two sides
of a pair laid apart). The block was one column of four rows, 46.9 x 79.5 um (3730 um2). The layout
that the block's own script draws today has the same rows, track order and trunks, written as tables.

First floorplan too tall
------------------------

Cause: the first drawing gave each group of devices its own row (steering switches, sign switches,
inverter PMOS, inverter NMOS with the mirror, replica diodes, replica resistor). Every row carries its
tie and a track for each of its nets, so the block was 46.1 x 110.1 um (5077 um2), as large as a fifth
of the summing node, for about 200 um2 of devices.

Fix: the PMOS devices above the array share one row and the NMOS devices and the resistor another,
which gives 46.9 x 79.5 um (3730 um2).

Before the slicer was drawn
---------------------------

Until the slicer was drawn, ``signoff run signoff/tap_dac.toml`` judged the row ``tap_step_extracted``
only in its item ``tap_step_extracted/schematic`` (the same run, 0.632 LSB at slow) and left the row
itself failing. The whole run took 10.1 minutes with two cores (``-j 2``), 16.6 CPU minutes, most of it
the three corners of the deck.
