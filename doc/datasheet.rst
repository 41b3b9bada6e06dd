Receive lane datasheet
======================

The lane receives 2 Gb/s NRZ data from a 12 cm board trace with 14 dB of loss at 1 GHz and delivers four
deserialised slicer streams at 250 MHz to the lane logic. It runs from one 1.2 V supply on ``sg13_lv``
devices of IHP SG13G2.

Every figure below names the run that made it and whether it comes from the model or the schematic. No
block is drawn yet, so no figure is extracted. Schematics are simulated with junction areas and estimated
wire loads.

Pins of ``rx_lane``
-------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``padp``, ``padn``
     - in
     - receive pads, 50 ohm per side to an internal 0.7 V common mode, with the kit's ESD diodes
   * - ``ck0in``, ``ck180in``
     - in
     - 1 GHz half-rate clocks, CMOS levels, 180 degrees apart
   * - ``rst_n``
     - in
     - divider reset, low active
   * - ``iref``
     - in
     - 100 uA reference current into the pin
   * - ``en_long``
     - in
     - high for the full line; the short-channel mode that powers down cells 3 and 4 is not built yet
   * - ``t0s`` .. ``t4m0``
     - in
     - tap codes, sign and 5-bit magnitude each (``s`` high is negative)
   * - ``r0s`` .. ``r3m0``
     - in
     - threshold codes of slicers 0 to 3, sign and 8-bit magnitude each
   * - ``d4`` .. ``d0``
     - in
     - delay-bias code, 0 to 31
   * - ``q0b0`` .. ``q3b3``
     - out
     - parallel words of the four slicer streams, loaded on the rising edge of the internal ck250
   * - ``tiap``, ``tian``
     - out
     - TIA output, brought out for the benches
   * - ``vdd``, ``vss``
     - supply
     - 1.14 to 1.26 V

Slicer 0 decides the even bits against +h1, slicer 1 the even bits against -h1, slicer 2 the odd bits
against +h1 and slicer 3 the odd bits against -h1. The lane logic picks each bit from the pair that the
previous bit selects. Each word holds the decisions below, where L is the ck180 source edge behind the
ck250 load.

.. list-table::
   :header-rows: 1

   * - Output
     - Even streams (slicers 0, 1)
     - Odd streams (slicers 2, 3)
   * - q0
     - L - 4.5 ns
     - L - 5 ns
   * - q1
     - L - 3.5 ns
     - L - 4 ns
   * - q2
     - L - 2.5 ns
     - L - 3 ns
   * - q3
     - L - 1.5 ns
     - L - 2 ns

Results
-------

Every figure in this section comes from the ``signoff run`` of commit ee9e771 (2026-12-19), schematic with
junction areas and estimated wire loads, unless its row says otherwise. The corners are tt (1.2 V, 27 C),
slow (ss, 1.14 V, 100 C, resistors and capacitors at their worst case) and fast (ff, 1.26 V, -20 C).

Lane
~~~~

The transistor lane carries 16 bits of lead-in, 127 PRBS7 bits and 12 bits of flush from a 50 ohm
transmitter (0.9 Vppd EMF, 60 ps edges) through the 14 dB channel, with 200 fF at each end beside the kit's
ESD diodes. The codes and the phase come from the first-cut model at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - PRBS7 errors, 127 bits compared (lane, schematic)
     - 0
     - 0
     - 0
   * - TIA eye against +-h1, mVppd (lane, schematic)
     - 95.1
     - 78.4
     - 92.1
   * - noiseless eye on the same bits and phase, mVppd (model)
     - 121.5
     - 108.0
     - 130.7
   * - model against transistors, % (missed, limit 20)
     - 27.7
     - 37.8
     - 41.9
   * - energy, pJ/bit, clock buffers included (lane, schematic)
     - 14.4
     - 11.4
     - 15.8
   * - trained taps 0 to 4 (model)
     - -7, +24, +2, 0, -7
     - -8, +26, +1, -10, 0
     - -4, +25, +1, 0, -8
   * - trained delay code and cell delay, ps (model and blocks)
     - 10, 318
     - 6, 424
     - 8, 301
   * - h1, threshold steps (model)
     - 22
     - 17
     - 26
   * - sampling phase after the bit's transmit edge, ps (model)
     - 1626
     - 1741
     - 1552

The model's delay search settles on codes well above 250 ps at every corner, because a wider tap spacing
opens the composed eye further on this channel. The delay rows are read at the code nearest 250 ps, as the
plan sets. A sweep of the sampling phase at tt (``make phase-sweep``, recorded in
``doc/records/phase_sweep_tt.txt``) found the lane error-free from -100 to +100 ps around the model's
phase, with the widest TIA eye 25 ps after it.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench, schematic)
     - tt
     - slow
     - fast
     - Plan
   * - code nearest 250 ps
     - 19
     - 28
     - 14
     -
   * - delay of the four cells in place at that code, ps
     - 251.0 to 252.0
     - 249.0 to 251.2
     - 246.8 to 250.9
     - 237.5 to 262.5
   * - delay at codes 0 and 31, ps
     - 508, 204
     - 588, 240
     - 446, 178
     - +-25% around 250
   * - group-delay ripple to 1 GHz, %
     - 9.4
     - 9.7
     - 8.3
     - at most 10
   * - cell DC gain, dB
     - -0.04
     - -0.14
     - +0.06
     - 0 +-0.25
   * - cell IM3 at 0.7 Vppd, dB
     - -17.4
     - -18.4
     - -16.9
     - below -30
   * - cell gain at 0.45 Vppd against small signal, dB
     - +0.27
     - -1.19
     - +1.03
     -
   * - delay cell supply, mA
     - 4.35
     - 5.33
     - 3.91
     - 5
   * - model's composition against the lane's own AC, % of peak
     - 1.9
     - 2.6
     - 1.3
     -
   * - summing-node bandwidth with four slicers, GHz
     - 1.82
     - 1.58
     - 2.04
     - at least 1.4
   * - summing-node peaking, dB
     - 0.68
     - 0.42
     - 0.83
     - at most 1
   * - Gilbert stack headroom above saturation, mV
     - 86.8
     - 51.1
     - 83.0
     - at least 50 at slow
   * - full-scale tap gain
     - 1.49
     - 1.37
     - 1.56
     - about 1.5
   * - TIA output common mode, V
     - 0.63
     - 0.67
     - 0.60
     - 0.55 to 0.75
   * - threshold step, mV
     - 0.97
     - 1.04
     - 0.91
     - 1 +-20%
   * - threshold at code 255 (fit), mV
     - 247
     - 265
     - 232
     - about 185 needed
   * - slicer resolve time for 1 mV, ps
     - 377
     - 571
     - 256
     - 350 at slow
   * - slicer kickback, single side, mV
     - 8.7
     - 4.9
     - 13.4
     - 5
   * - sampling delay ck0 / ck180, ps
     - 28.3 / 21.4
     - 60.7 / 58.1
     - 5.9 / 1.2
     -
   * - demultiplexer margin (decisions +-30 mV), ps
     - 245
     - 161
     - 177
     - at least 150
   * - ck250 after its ck180 source edge, ps
     - 379
     - 531
     - 279
     -
   * - demultiplexer outputs after the ck180 source edge, ps
     - 555 to 557
     - 787 to 791
     - 404
     -

With decisions of +-10 mV, the slicer to retiming setup margin at slow is 137 ps (clocking characterisation
run at slow, schematic), below the 150 ps that the plan asks.

Not built yet
~~~~~~~~~~~~~

The logic, the firmware, the model's statistical eye and bit-level mode, the offset bench, the 18 dB lane,
the drawn summing node, the flow, the short-channel mode and the four planted faults are not built yet. They
stand in ``signoff/pending`` with the rows that they will carry.
