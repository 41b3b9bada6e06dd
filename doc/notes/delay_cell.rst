Delay cell and bias generator
=============================

Diode terminations cannot give unity gain
-----------------------------------------
Cause: with PMOS diodes alone as the terminations, gm0 = 2 gm2 would need the diodes at gm/ID near 4.
Fix: in the first cell, PMOS bleed sources carried most of each port's current. The second cell replaced
the diodes (see below).

Tail currents off the tune current
----------------------------------
Cause: the tune diode sat at Vds 0.38 V while the tails sat at 0.19 V, so the tails ran about 13% low and
drifted with the code.
Fix: a replica input device in the tune branch, so the mirror sees the tails' own Vds.

Second operating point
----------------------
Cause: the replica's gate bias was derived from itune, which allowed a second operating point with the
itune pin at 6.4 V.
Fix: the replica gate is fed from a diode on ibias.

Ports following the supply
--------------------------
Cause: the first cell's PMOS-diode ports sat at 0.60 V at slow, 0.71 V at tt and 0.81 V at fast, which left
0.10 to 0.19 V for the NMOS tails at slow; from code 15 up the gyrator tails went into triode and the gain
jumped to +9 dB.
Fix: diode-connected NMOS pairs of gm0's devices as terminations, cascoded PMOS sources, and a common-mode
loop at each of ports A, B and C to a reference from two stacked NMOS diodes on ibias. The ports now sit at
0.71 to 0.76 V at every corner.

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
Fix: gm2 trimmed to 7.8 and 11 units, and the terminations moved to L 0.18 um (0.15 dB spread).

Bias outputs high
-----------------
Cause: the ib outputs of bias_gen sat at another Vds than their diode and gave 54.7 uA instead of 50.
Fix: the outputs were narrowed by 6%, giving 49 to 51 uA at tt.

Large-signal gain (open)
------------------------
Cause: at the transmitter's full swing the terminations compress faster than gm0, so the cell's gain rises
with amplitude. IM3 is about -17 dB at 0.7 Vppd against a -30 dB budget. Three attempts are recorded in
the delay-cell linearity record (doc/records).
Fix: not found by sizing. A degenerated transconductor at about three times the current breaks the power
and headroom of the cell at 1.14 V.

High codes at fast process, hot and low supply (open)
-----------------------------------------------------
Cause: at ff, 1.14 V and 100 C the port common mode falls as the code raises the current. At code 16 the
gm2 and gm3a tails are already 72 and 91 mV out of saturation, and from code 18 node C jumps to 0.91 V with
its PMOS cascodes 215 mV out of saturation, so the cell loses its gain (-10 to -37 dB). The nearest working
code gives 256.3 ps with 10.7% ripple, so the delay rows are missed there (block figures at crossed corners,
doc/records).
Fix: not made yet. Every tail must stay in saturation up to code 31 and node C's common-mode loop must hold
over the whole tuning range; this goes with the delay line's change of architecture.

Ripple over the limit with the drawn summing node
-------------------------------------------------
Cause: the extracted summer loads each tap input (and so each cell's port B) with about 24 fF a side more
than its schematic at slow, about half of it wiring inside the summer and half the devices as extracted.
At the code nearest 250 ps the first cell's ripple rose from 9.7% to 10.1% at slow and to 9.9% at tt.
Fix: C3 trimmed from 11.2 to 10.6 um a side of MIM, which brings the ripple back to 9.2% at slow, 8.8% at
tt and 7.8% at fast on the extracted summer (the delay line's in-place AC at the reset codes). The cell
then runs one code lower for 250 ps at slow (27 against 28).

Gain rising with the level in place (open)
------------------------------------------
Cause: with the line at half swing, the cells still expand. A DC sweep of the transmitter in the lane's
analog path at the reset codes (``blocks`` bench at tt, schematics) gives each cell a large-signal gain
5.8% (cell 1) to 7.9% (cell 4) above its small-signal gain at the top of its range, against the plan's
2%. The expansion also raises the level down the line, so that at the pad's long-run 0.45 Vppd cell 4
sees 0.265 Vppd and tap 4 0.286 Vppd, above the 0.25 Vppd that the plan allows for. The two-tone IM3 at
0.35 Vppd is -30.3 dB at code 18, just inside the plan's -30 dB, and -33.9 dB at 0.3 Vppd. The taps'
lower pairs compress by 1.0 to 1.5% over their ranges in the same sweep. The same sweep run on its own at
the slow and fast corners gives the cells up to 2.0% and 18.2%, the taps -1.1% and -2.7%, and at fast
cell 4 sees 0.318 Vppd on long runs and its output saturates near 0.49 Vppd, past the pad's long-run
swing. The fixture's IM3 at 0.35 Vppd is -32.4 dB at slow (code 26) and -28.7 dB at fast (code 12).
Fix: not made yet. The figures are printed by the ``blocks`` bench at every corner
(``delay_cell1_large_signal_pct`` to ``delay_cell4_large_signal_pct``, ``delay_im3_db``).
