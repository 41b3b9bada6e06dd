Receive termination
===================

Each 50 ohm side of ``rx_term`` is two 25 ohm rppd halves (12 um wide, 0.885 um long), and the first delay
cell and tap 0 take the middle node x0. At low frequency x0 carries exactly half of the pad signal, from an
18.75 ohm source: 25 ohm to the decoupled common mode beside 25 ohm to a pad that looks back into the
50 ohm line. The common-mode node is a 2.99 kohm over 4.18 kohm rppd divider at 0.58 of vdd (0.70 V at
1.2 V), decoupled by 4.1 pF of MIM, and each pad carries the kit's ESD diodes.

::

     padp ──┬── 25 ohm ──┬── 25 ohm ──┐
           ESD          x0p           │
                                      ├── cm: 4.1 pF to vss, 2.99 kohm to vdd, 4.18 kohm to vss
           ESD          x0n           │
     padn ──┴── 25 ohm ──┴── 25 ohm ──┘

The circuits hang on x0 behind 25 ohm, so a pad sees only a quarter of their capacitance at 1 GHz (the
square of the half that x0 takes). The front-end bench (``rxlane/blocks/front.py``) therefore puts its
stand-in for the circuits on x0 rather than on the pads: 360 fF a side, which is the first delay cell's
input (123 fF a side at tt, from an AC run of the cell's fixture) and tap 0's lower pair with its wire
(240 fF, the delay fixture's estimate for the resized pair). The bench drives ``rx_term`` alone with a
differential current for its own figures, and once more with the stand-in on x0 to read what the
circuits add at each pad.

Figures
-------

Schematic, with each corner's kit models, from
``python3 -m rxlane.blocks.front tt slow fast slow_cold fast_hot_low slow_passives_fast fast_passives_slow``.
The termination follows the resistor corner alone (45.8 to 54.0 ohm at bcs and wcs), rx_term's own
capacitance is mostly the ESD diodes, and the circuits on x0 follow the cap corner. With the 360 fF
stand-in they add 81 to 99 fF at each pad, inside the plan's 100 fF by only 1 fF at the wcs cap corner,
so the resized lower pair's real input decides it (the lane bench's pad load reads the real circuits).

.. list-table::
   :header-rows: 1

   * - Corner
     - Termination per side at 10 MHz, ohm
     - rx_term capacitance per pad at 1 GHz, fF
     - x0 over the pad signal at 10 MHz
     - Circuits on x0 seen at each pad, fF
     - Common mode, V
   * - tt
     - 50.0
     - 53.7
     - 0.500
     - 89.9
     - 0.700
   * - slow
     - 53.6
     - 56.1
     - 0.500
     - 98.9
     - 0.665
   * - fast
     - 46.4
     - 51.7
     - 0.500
     - 81.0
     - 0.735
   * - slow_cold
     - 54.0
     - 52.4
     - 0.500
     - 98.9
     - 0.665
   * - fast_hot_low
     - 45.8
     - 56.1
     - 0.500
     - 81.0
     - 0.665
   * - slow_passives_fast
     - 45.8
     - 56.1
     - 0.500
     - 81.0
     - 0.665
   * - fast_passives_slow
     - 54.0
     - 51.7
     - 0.500
     - 98.9
     - 0.735

Stand-in on the pads after the change (fixed)
---------------------------------------------
Cause: the front-end bench still loaded each pad with 60 fF for the first delay cell's input pair and
tap 0's lower pair, which now sit on x0 behind 25 ohm. It counted their capacitance at the pad in full
instead of a quarter, and it had no figure for x0 at all.
Fix: the stand-in sits on x0 at 360 fF a side, and the bench reports x0 over the pad signal and the
capacitance that the stand-in adds at each pad (about 90 fF). Known-answer cases in
``tests/test_rx_term.py`` put x0 at a half, three quarters and a quarter of the pad.
