Clocking and demultiplexers
===========================

Shift-stage hold
----------------
Cause: between two shift stages on the same ck0 edge only the clock-to-output delay minus the hold time
protects the data, 101 ps at tt and 74 ps at fast.
Fix: a delay pair of long devices (0.15/0.3 um, L 0.4 um) ahead of stages 1 to 3, which gives 243 ps at tt
and 178 ps at fast.

Odd retiming into the first shift stage
---------------------------------------
Cause: the odd streams are retimed on ck0 and shift on the same ck0 edge, which left 97 ps of hold at tt and
71 ps at fast. Added delay could not fix this without costing the even streams' half-cycle setup at slow,
because inverter delays scale 1.9 times from fast to slow and RC delays only 1.6 times.
Fix: a lockup latch behind the retiming flip-flop, open while ck is low.

First lockup latch
------------------
Cause: with the master open on ckr low and the slave on ck low, both were open together in the odd streams,
and the words came out one bit off. The known-pattern test caught it.
Fix: a whole flip-flop on ckr and a separate latch on ck.

Pass-gate lockup
----------------
Cause: a pass-gate latch fed from the slave's storage node shared charge with it, pulled the held level to
0.54 V at slow and delayed the retimed data by 340 ps.
Fix: a clocked inverter in its place.

Slicer to retiming setup at slow
--------------------------------
Cause: once the slicer gained its preamplifier, the setup from the slicer output to the retiming flip-flop
fell to 71 ps at slow with +-10 mV data.
Fix: a later retiming point (about 70 ps at slow, inside the cell) and doubled widths on the retiming data
path.

Edge matching in the bench
--------------------------
Cause: ``np.isclose`` with its default tolerance matched every clock edge as the one being measured.
Fix: edges are matched within 1 ps.

Nodesets under KLU in the search without probes
-----------------------------------------------
Cause: with KLU, the search runs that carry no flop probes stopped with "out of memory". The probes'
supply still stood in the fixture and fed nothing, so its node had no diagonal entry, and KLU cannot add
the entry that the node's nodeset needs.
Fix: the slicers' and probes' supplies are placed only with the circuits that they feed.
