Summing node: resize for the half-swing line
============================================

The termination halves the pad signal, so the taps see about 0.225 Vppd on long runs and the Gilbert
lower pairs make up the 6 dB. Each lower pair is twice as wide (352 um) on twice the tail current (1 mA
a side, 10 mA for the five taps), and its degeneration is halved to 231 ohm, so gm*Rdeg/2 stays near 2
and a long run at half swing steers half the share of the tail that the single-width pair steered at
full swing. The quad doubles with its current (128 um), which keeps its density equal to the tap DAC's
replica, so the weights and the quad source level are unchanged.

The doubled quads load the summing node with twice their output conductance and overlap capacitance,
so the TIA was resized around them. M3 keeps its width and current, R1 rises from 0.9 to 1.35 kohm,
the M3 cascodes are halved to 80 um with their bias moved down, M4 is a little wider, and M5 supplies
5 mA a side at L = 0.13 um. A 0.5 pF MIM capacitor across each degeneration resistor puts a zero near
1.3 GHz in every tap's Gm, which lifts the response where the summing node rolls off. The zero follows
the passive corner and lifts most at slow, where the TIA is slowest. Below the zero the degeneration
is unchanged, so long runs stay as linear as before. Above it each tap input shows a small negative
conductance (-0.37 mS at 1.6 GHz, -0.38 mS at 3.2 GHz, tt), which the delay cell driving port B sees.

Figures from ``rxlane.blocks.summer.characterise`` on the schematics (junction areas, no summing-node
wiring), each corner from ``spice.Corner.local`` or ``spice.Corner.crossed``; "before" is the netlist
of commit 21bc3b7. The large-signal gain is a scratch DC sweep of tap 0 at code +31 (the others at 0),
the differential drain current of the lower pair over a symmetric input step of 0.25 Vppd around
0.7 V, against its slope at zero. The trained TAP1 is ``python3 -m rxlane.bench blocks --local CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt before
     - tt
     - slow before
     - slow
     - fast before
     - fast
   * - full-scale tap gain
     - 1.49
     - 3.07
     - 1.37
     - 2.72
     - 1.56
     - 3.31
   * - summing-node bandwidth with four slicers, GHz
     - 1.84
     - 1.94
     - 1.60
     - 1.75
     - 2.06
     - 2.08
   * - peaking, dB
     - 0.70
     - 0.42
     - 0.42
     - 0.30
     - 0.84
     - 0.40
   * - Gilbert stack headroom above saturation, mV
     - 86.8
     - 81.5
     - 51.1
     - 50.9
     - 83.0
     - 78.1
   * - TIA output common mode, V
     - 0.63
     - 0.59
     - 0.67
     - 0.64
     - 0.60
     - 0.56
   * - summer supply (tap 1 at +24), mA
     - 7.01
     - 11.93
     - 6.62
     - 11.58
     - 7.74
     - 12.82
   * - tap 0 input capacitance a side at 1 GHz, fF
     - 139.5
     - 317.9
     - 132.3
     - 305.7
     - 147.7
     - 332.6
   * - lower pair's gain at 0.25 Vppd against small signal, %
     - -1.04
     - -1.05
     - -1.00
     - -1.03
     - -1.20
     - -1.21
   * - trained TAP1
     -
     - +28
     -
     - +28
     -
     - +31

The lower pair keeps its large-signal gain within 1.3% of its small-signal gain up to 0.25 Vppd at
tt, slow, fast and at ss, 1.14 V, -20 C (1.9% at ss with fast passives, 0.7% at ff with slow
passives). At ff, 1.14 V and 100 C it compresses by 2.4%, because the pair is in triode there (see
the crossed corners below). The TIA output of the same sweep, 0.77 Vppd at full scale, compresses more
(-2.6% at tt, -4.0% at slow), since M3 and its cascode share about 100 mV above saturation at slow.
The supply rises by 4.9 mA, 5.9 mW at tt.

At the crossed corners (same characterisation):

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - ss, 1.14 V, -20 C
     - ff, 1.14 V, 100 C
     - ss, 1.14 V, 100 C, fast passives
     - ff, 1.26 V, -20 C, slow passives
   * - full-scale tap gain
     - 3.30
     - 2.45
     - 2.64
     - 3.42
   * - bandwidth, GHz
     - 1.77
     - 1.98
     - 1.67
     - 2.19
   * - peaking, dB
     - 0.65
     - 0.03
     - 0.09
     - 0.84
   * - headroom, mV (device)
     - 53.5 (quad)
     - -27.3 (lower pair)
     - 14.5 (lower pair)
     - 137.9 (tail)
   * - TIA output common mode, V
     - 0.58
     - 0.65
     - 0.64
     - 0.56
