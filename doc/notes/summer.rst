Summer and tap DAC
==================

Kit resistor named as an ideal one
----------------------------------
Cause: a kit resistor instance named ``rdeg`` was read by ngspice as an ideal resistor, which stopped on
an unknown parameter.
Fix: every kit resistor instance name starts with ``x``.

Full-scale gain 0.79
--------------------
Cause: ten quad drains on each summing node at L = 0.13 um loaded it with about 460 ohm beside 1/gm3.
Fix: the quad and the lower pair moved to longer devices first, and later the lower pair was widened at
L = 0.13 um with a cascoded M3 (see below).

TIA current falling at the slow corner
--------------------------------------
Cause: M3's current was set by vdd minus the summing-node level, so at 1.14 V, ss and 100 C it fell to
0.26 mA a side. Headroom dropped to 22 mV, the output common mode to 0.529 V and the bandwidth to
1.399 GHz.
Fix: an error amplifier sets M5 so that the summing node sits at a reference taken from a 1/40 replica
of M3. M3's current now follows the replica at every corner, and the common-mode loop settles a 50 mV
step in about 30 ns.

Positive common-mode loop
-------------------------
Cause: sensing the TIA output with R2 onto M5, as in Fig. 12.6.4 of the equaliser paper, closes a
positive loop here, because the TIA inverts.
Fix: R2 drives M4 only, and M5 is set by the summing-node loop above.

Error-amplifier offset
----------------------
Cause: M5's gate sat far from the error amplifier's load-diode level, which left the summing node 20 to
28 mV below its reference at slow.
Fix: the load PMOS runs at M5's current density, and the offset is 2 to 3 mV.

Tail current 22% low
--------------------
Cause: the bias diode sat at Vds 0.33 V while the tails sat near their saturation edge at 0.2 V.
Fix: the diode was resized, giving 0.48 to 0.52 mA a tail over corners.

Bandwidth lost to a wide M3
---------------------------
Cause: widening M3 for a lower Vsg dropped the bandwidth from 1.97 to 1.09 GHz, because its Cgd sits
across R1.
Fix: a PMOS cascode on M3 brings it back to 1.8 to 1.9 GHz at tt.

Slow operating points
---------------------
Cause: every operating point of the characterisation fell back to gmin stepping, 210 s a corner.
ngspice's sensitivity analysis, which would give every tap gain from one point, crashes with the kit's
OSDI devices.
Fix: a ``.nodeset`` near the typical operating point. The gain moves by 0.2% with and without it.

Input capacitance (open)
------------------------
Cause: the lower pair was widened to 160 um to keep tail headroom at slow, which loads each tap input with
about 140 fF a side, above the 100 fF that the plan allows at each pad.
Fix: not yet. A narrower pair costs tail headroom at slow.

Gilbert stack headroom at crossed corners (open)
------------------------------------------------
Cause: the tap DAC's rppd replica resistor sets the level of the quad's sources. With fast resistors it
drops 43 mV, and at ff and 100 C the lower pair's sources sit 83 mV higher, so the lower pair keeps 20 mV
above saturation at ss with fast passives and is in triode (-22 mV) at ff, 1.14 V and 100 C, against the
plan's 50 mV. The quad still has 104 to 131 mV there, so the stack has room and only the split is wrong.
Fix: not made yet. A quad source level that tracks the lower pair in place of the resistor gives the lower
pair the 30 to 72 mV it needs. The drawn summing node keeps the schematic's stack, so the change will need
a redraw, which the layout script does from the netlists.

Bandwidth lost to the first floorplan's wiring
----------------------------------------------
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
----------------------------------------
Cause: KLayout wrote only the first PCell variant of a layout to GDS when none of them was instantiated.
Fix: the layout script places every variant in a holder cell before writing, and drops the holder
when it reads the variants back.

Two layout builds at once deleting each other's PCell module
------------------------------------------------------------
Cause: on import the kit's PCell library preprocesses some of its modules (``via_stack_code`` among
them) into ``<temp dir>/<module>_pre.py``, a name that every process shares, loads it and deletes it.
The two planted summer faults of the lane configuration are built side by side, and in the CI run of
commit 5302dc9 one build loaded a file that the other had just deleted (FileNotFoundError), so the
fault ``tia_cascode_length`` counted as not caught. The three whole CI runs before it had not hit the
race.
Fix: the layout script imports the kit's library with its own temporary folder as Python's temp dir.
A test puts a directory of each shared name in the temp dir, so a write there fails, and builds a PCell.
