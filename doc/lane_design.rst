Lane design
===========

This page holds the electrical conventions that the blocks of the lane share. Each block's own sizing
reasons sit beside its devices in ``circuits/``.

Supply and devices
------------------

Every block runs from one supply ``vdd`` (1.14 to 1.26 V) on ``sg13_lv_nmos`` and ``sg13_lv_pmos``.
Each device is given ``w``, ``l``, ``ng`` and its junctions (``as``, ``ad``, ``ps``, ``pd``), computed with the
kit model's own expressions (0.34 um of diffusion at a finger end, 0.38 um where two fingers share it).
Resistors are ``rppd`` or ``rsil`` and capacitors ``cap_cmim``. Long nets carry an estimated wire load
with the kit's ``cparasitic``.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - Net
     - Common mode
     - Signal
   * - pads, delay-line nets ``x0`` to ``x4``
     - 0.6 to 0.8 V, set by the delay cells' own terminations (the pad by ``rx_term`` and the transmitter)
     - up to 0.5 Vppd at the pad, 0.7 Vppd on long runs at cell 4
   * - TIA output (``outp``, ``outn`` of ``summer``)
     - 0.55 to 0.75 V, suited to the slicers' NMOS pairs
     - main cursor 80 to 150 mV
   * - tap weights (``wp``, ``wn``)
     - chosen with the Gilbert quad
     - static during a transient
   * - thresholds (``refp``, ``refn``)
     - chosen with the slicer's threshold pair
     - static during a transient
   * - clocks, decisions, codes
     - CMOS, 0 to ``vdd``
     -

The bench transmitter drives each pad through 50 ohm from an EMF of 0.9 Vppd differential around a common
mode of 0.7 V, so long runs reach the pads at about 0.45 Vppd.

Polarity
--------

A positive differential input (``inp`` above ``inn``) is a one. The summer adds its taps with the sign of
their codes, so a positive tap code passes ``x`` to the TIA output with its polarity kept. A slicer's
``q`` is high when its differential input exceeds its threshold, and a positive threshold code moves the
threshold up by about 1 mV a step.

Codes
-----

Every code input is a CMOS level held at 0 or ``vdd`` for a whole transient, the way the register block
drives it. Tap DACs take sign and 5-bit magnitude (``s`` high is negative), threshold DACs sign and 8-bit
magnitude, the delay-tune DAC a 5-bit unsigned code (``d4`` is the most significant bit).

Bias
----

The bench drives 100 uA into ``bias_gen``'s ``iref``, which takes it into an NMOS diode. Each ``ib_*`` output of ``bias_gen`` sources 50 uA
into the ``ibias`` pin of one block, which takes it into an NMOS diode to ``vss`` (a stack of two diodes
in the delay cell, where it also sets the reference of the port common mode). The delay-tune outputs
``itune0`` to ``itune3`` source a current set by the delay code into each delay cell's ``itune`` pin.

.. list-table::
   :header-rows: 1

   * - Output
     - Block
   * - ``ib_dly0`` to ``ib_dly3``, ``itune0`` to ``itune3``
     - the four delay cells
   * - ``ib_sum``
     - summer
   * - ``ib_tap0`` to ``ib_tap4``
     - the five tap DACs
   * - ``ib_thr0`` to ``ib_thr3``
     - the four threshold DACs
