Delay-cell linearity: three recorded attempts
=============================================

The lane's transistor eye and the model's noiseless eye must agree within 20% at every corner. The model is
composed from small-signal AC of the blocks, and it matches the lane's own small-signal response within
about 2% (``model_small_signal_error_pct`` of the ``blocks`` bench). The remaining difference comes from the
delay cells, whose gain moves with amplitude at the transmitter's full swing. The plan asks for IM3 below
-30 dB at 0.7 Vppd. Three attempts at the cell are recorded here, each with the figures of its own fixture
(schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cell
     - IM3 at 0.7 Vppd (tt)
     - Large-signal behaviour
     - Outcome
   * - 1
     - NMOS pairs with PMOS diode terminations and bleed sources, one CMFB on the gyrator node
     - -15.9 dB
     - not measured
     - broke at the slow corner from code 15 on (tails in triode), replaced
   * - 2
     - NMOS-pair terminations at L 0.18, cascoded PMOS sources, three common-mode loops to a fixed
       reference (the committed cell)
     - -17.2 dB (-17.4 dB in the heavier fixture)
     - in a chain of four behind the channel, x4 against the pad at long-run level: +12.8% at +-0.09 V,
       +38.7% at +-0.15 V, -2.1% at +-0.225 V (tt); the terminations compress faster than gm0
     - committed; meets delay, ripple and gain at every corner
   * - 3
     - attempt 2 with tails x1.3, wider gm0 and gm3a, resistive common-mode sensing at ports A and B,
       larger feedback sources
     - -18.7 dB
     - x4 against the pad: +3.4% / +9.8% / -3.7% at tt, -2.1% / -7.3% / -21.6% at slow, +7.3% / +29.9% /
       +3.0% at fast (+-0.09 / +-0.15 / +-0.225 V)
     - not committed: about half the drift of attempt 2, far from the 5% aimed at

The analysis of attempt 3: at 0.7 Vppd the pairs switch fully, because +-0.35 V lies beyond the linear range
of a pair at gm/ID 10 to 16. A range that wide needs gm/ID near 5, about three times the current, which breaks
the 7 mW a cell and the PMOS and tail headroom at 1.14 V. The balance of compression between gm0 and the
terminations also moves with the corner, so the cell compresses at slow and expands at fast.

The row ``model_agreement`` therefore stays pending with its best figure. The next step is in the cell's
architecture (degenerated transconductors with a lower impedance level, or a front-end attenuation ahead
of the line), not in its sizing.
