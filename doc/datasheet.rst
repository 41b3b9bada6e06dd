Receive lane datasheet
======================

The lane receives 2 Gb/s NRZ data from a 12 cm board trace with 14 dB of loss at 1 GHz and delivers
16-bit words at 125 MHz. The analog part (``rx_lane``) deserialises four slicer streams to 250 MHz, and the
lane logic (``rx_digital``) resolves the speculation, assembles the words, checks PRBS7 and holds the
registers that the training firmware uses. It runs from one 1.2 V supply on ``sg13_lv`` devices of IHP
SG13G2.

Every figure below names the run that made it and whether it comes from the model, the schematic or an
extracted layout. The summing node, the slicer and the tap DAC are drawn. The lane's sign-off benches
simulate the extracted netlists of the summing node, the four slicers and the five tap DACs and the other
blocks' schematics, and the drawn blocks' own benches simulate their extracted netlists. Schematics are simulated with junction areas and
estimated wire loads.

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
     - high for the full line; low for the short-channel mode, in which delay cells 3 and 4 hold their
       outputs at the common mode on a keep-alive current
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

Lane logic
----------

``rx_digital`` (``rtl/``, synthesisable SystemVerilog) runs on ck250 alone. It captures the demultiplexer
words on the falling edge of ck250, because they change 125 ps (fast) to 260 ps (slow) after its rising
edge at the demultiplexers, resolves the speculation over the eight bits of each cycle, and delivers 16-bit words at 125 MHz. It also holds the
registers, the offset calibration and the PRBS7 checker, and drives the code pins of ``rx_lane``. The
register bus is synchronous to ck250.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``ck250``
     - in
     - 1
     - 250 MHz word clock from ``clk_div``
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, low active
   * - ``demux``
     - in
     - 16
     - words of the four slicer streams, stream s in bits 4s+3 to 4s, bit b of it is ``qb``
   * - ``address``
     - in
     - 5
     - register address
   * - ``write_data``
     - in
     - 16
     - data of a write
   * - ``write``
     - in
     - 1
     - write strobe, one cycle
   * - ``read``
     - in
     - 1
     - read strobe, one cycle; ``read_data`` is valid from the next rising edge and holds until the next read
   * - ``read_data``
     - out
     - 16
     - data of the last read
   * - ``tap_dac``
     - out
     - 30
     - tap k in bits 6k+5 to 6k: sign (high is negative) and 5-bit magnitude, to ``tks`` .. ``tkm0``
   * - ``thr_dac``
     - out
     - 36
     - slicer k in bits 9k+8 to 9k: sign and 8-bit magnitude, to ``rks`` .. ``rkm0``
   * - ``delay_code``
     - out
     - 5
     - delay-bias code to ``d4`` .. ``d0``
   * - ``en_long``
     - out
     - 1
     - low while CONTROL.short_channel is set, registered with ``tap_dac``; high after reset
   * - ``word``
     - out
     - 16
     - resolved bits, ``word[0]`` the oldest
   * - ``word_valid``
     - out
     - 1
     - high for one ck250 cycle in two, when ``word`` holds 16 new bits

Within one cycle the bits are taken in line order: odd q0, even q0, odd q1, even q1 and so on, where the
even streams are slicers 0 and 1 and the odd streams slicers 2 and 3. Each bit is
``d[n] = d[n-1] ? plus[n] : minus[n]``, with plus the +h1 slicer and minus the -h1 slicer of its phase.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - 0
     - bit 0 ``cal_start`` and bit 1 ``count_start`` (write 1 to start, read 0), bit 2 ``freeze`` (code
       registers ignore writes while set), bit 3 ``short_channel`` (delay cells 3 and 4 powered down). Bits 2
       and 3 are stored by every write of CONTROL, so a write that starts something must carry both levels
       (read-modify-write).
   * - 0x01
     - STATUS
     - 0
     - read only: 0 ``cal_busy``, 1 ``cal_done``, 2 ``cal_fail``, 3 ``cal_timeout``, 4 ``count_done``,
       5 ``prbs_locked``, 6 ``clamped`` (a threshold was clamped in the last window), 7 ``recal`` (the mode
       changed since the last ``cal_start``)
   * - 0x02 to 0x06
     - TAP0 to TAP4
     - TAP1 +24, others 0
     - -31 to +31; a write is read as a 16-bit signed number and saturates, so -32 reads back -31. TAP3 and
       TAP4 are cleared when ``short_channel`` is set and ignore writes while it stays set
   * - 0x07
     - DELAY
     - 16
     - delay-bias code 0 to 31, writes saturate
   * - 0x08 to 0x0B
     - TRIM0 to TRIM3
     - 0
     - -64 to +63 threshold steps, written by calibration; bus writes saturate and are ignored while it runs
   * - 0x0C
     - H1
     - 0
     - 0 to 127 threshold steps, writes saturate
   * - 0x0D
     - SCAN
     - 0
     - -255 to +255 threshold steps added to all four thresholds, writes saturate
   * - 0x0E
     - ERRORS
     - 0
     - read only: error count of the last window, saturating at 0xFFFF
   * - 0x0F
     - WINDOW
     - 127
     - 16-bit words per count window, 1 to 65535 (a write of 0 gives 1)

Reads of TAPn, TRIMn and SCAN are sign-extended. Unmapped addresses read 0. Threshold k gets
``clamp(TRIMk + sign_k * H1 + SCAN, -255, +255)`` with sign +1 for slicers 0 and 2 and -1 for slicers 1
and 3, and ``clamped`` records that any sum lay outside the range during the window. While calibration
runs, the tap pins, H1 and SCAN are held at zero.

A count window starts 8 cycles after ``count_start``, on a word boundary, and covers WINDOW words. The
checker predicts every resolved bit from the two received bits seven and six before it
(``x^7 + x^6 + 1``) and counts mismatches. A window reads 0xFFFF when the checker never saw 32 correct
predictions in a row inside it (unlocked) or when it holds seven zeros in a row, which PRBS7 never does.
A dead path therefore scores as the worst window, not as an open eye. A single wrong bit counts 3.

Calibration trims the slicers one after another. Each step sets the trim, waits 4 cycles and takes the
majority of 32 decisions of that slicer (a tie of 16 is taken again). The two ends of the range come
first, and if they give the same majority the offset is out of reach, ``cal_fail`` is set and the trim
stays at that end. Otherwise a successive approximation over the 7-bit trim follows. The nominal run is
432 cycles, and a run that reaches 1728 cycles ends with ``cal_timeout``.

Short-channel mode
~~~~~~~~~~~~~~~~~~

On a short trace the last two delay cells are not needed, and the short-channel mode powers them down.
Setting ``short_channel`` takes ``en_long`` low, and the cells then hold their outputs at the common mode
on a keep-alive current, so taps 3 and 4 keep their bias. The same write clears TAP3 and TAP4, and while
the mode holds they read 0, drive 0 on their DAC pins and ignore writes. ``en_long`` is registered with the
tap pins, so it falls on the same edge as the TAP3 and TAP4 pins go to 0. Leaving the mode takes
``en_long`` high and leaves TAP3 and TAP4 at 0 until they are written.

The offsets that calibration trimmed move with the mode, so every change of mode, either way, clears
``cal_done``, ``cal_fail`` and ``cal_timeout``, stops a calibration that is running and sets ``recal``.
Only ``cal_start`` clears ``recal``. A ``cal_start`` in the same write as the change calibrates in the new
mode and leaves ``recal`` clear. For example, with the lane trained in the long mode, a write of 0x0008
enters the mode and STATUS then reads 0x80 (with the count flags of the last window), and a write of 0x0009
instead starts the calibration in the mode at once.

Firmware that writes CONTROL must keep bit 3 as it found it, because a write of ``count_start`` alone
leaves the mode. The training firmware does this.

Training firmware
-----------------

The firmware (``firmware/train.c``) touches the lane only through ``read(address)`` and
``write(address, data)``. It reads the current codes, starts calibration and polls STATUS at most 4096
times. It then searches H1, TAP1, TAP0, TAP2, TAP3, TAP4, DELAY and H1 again, one register at a time. Each
register is tried over its range at a coarse step (8 for H1, 4 for the taps and DELAY), then code by code
around the best. Every candidate is scored by a threshold scan: SCAN takes 31 points from -240 to +240,
and the two edges of the widest run of error-free, unclamped windows are refined to one step by
bisection. The score is the width of that run, or minus the least error count where no window is
error-free, and ties keep the current code. At the end it writes the best codes, sets SCAN to the centre
of the winning run and keeps it there, and checks that every threshold has 40 steps of room on each side.
It then sets ``freeze`` and returns the codes with a status: trained, ``cal_fail``, ``cal_timeout``,
``trim_range`` (no room around a threshold) or ``no_count`` (a window that never ended).

The firmware reads CONTROL once when it starts and keeps its ``short_channel`` bit in every CONTROL write,
so it trains in the mode that it finds. In the short-channel mode the search is the same without TAP3 and
TAP4, which are reported as 0. The firmware ends with the status ``recal``, without freezing, when STATUS
shows ``recal`` after its calibration or at the end of the search, or has lost ``cal_done`` by then,
because the mode changed under it and the trims and codes belong to the other mode.

The benches run the firmware on the model's bit-level mode at each corner, and the lane uses the codes
that it finds there. The model picks the sampling phase at the reset codes, the firmware trains, and
where the phase at the trained codes has moved by more than 25 ps the firmware trains once more from
them. The model's block figures record whether they were taken with ``en_long`` high or low, and figures
taken with it low are trained in the short-channel mode. The bit-level model refuses to run codes of one
mode on figures of the other.

Results
-------

Every lane figure in this section comes from the CI run of commit 81fb5d7 (``signoff run
signoff/rxlane.toml``; ``signoff sim signoff/rxlane.toml lane --corner CORNER`` runs the same bench), with
the summing node, the four slicers and the five tap DACs extracted from their layouts and every other
block schematic (junction areas and estimated wire loads), unless its row says otherwise. The corners are
tt (1.2 V, 27 C), slow (ss, 1.14 V, 100 C, resistors and capacitors at their worst case) and fast (ff,
1.26 V, -20 C). The training trace, the bathtub and the TIA eye (``doc/plots/eye_tia.png``) come from
``make lane`` (the lane bench at tt) on the same circuits. These are the circuits of commit 81fb5d7,
before the delay cell and its tune DAC were scaled to 1.25 times the current. The present circuits draw
more, so that run's energy figures are low. The energy row of the Lane table comes instead from the CI run
of commit 690d02b on the present circuits (same extracted and schematic blocks), whose firmware trained its
own codes at each corner (delay codes 9, 9 and 8).

Lane
~~~~

The transistor lane carries 16 bits of lead-in, 127 PRBS7 bits and 12 bits of flush from a 50 ohm
transmitter (0.9 Vppd EMF, 60 ps edges) through the 14 dB channel, with 200 fF at each end beside the kit's
ESD diodes. The codes are those that the firmware found on the model's bit-level mode at the same corner,
with 1.5 mV rms of seeded noise on the model's samples, and the phase is the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - PRBS7 errors, 127 bits compared (lane)
     - 0
     - 0
     - 0
   * - TIA eye against +-h1, mVppd (lane)
     - 156.9
     - 97.9
     - 167.2
   * - eye after a one against +h1, and after a zero against -h1, mVppd (lane)
     - 159.7, 156.9
     - 99.0, 97.9
     - 175.3, 167.2
   * - noiseless eye on the same bits and phase, mVppd (model)
     - 165.8
     - 113.8
     - 166.9
   * - model against transistors, % (limit 20)
     - 5.6
     - 16.2
     - 0.2
   * - energy, pJ/bit, clock buffers included (lane, CI run of commit 690d02b)
     - 20.5
     - 19.0
     - 22.2
   * - trained taps 0 to 4 (firmware on the model)
     - -11, +31, -4, -2, -6
     - -11, +28, 0, -8, -1
     - -9, +31, -6, -1, -6
   * - trained delay code, and the four cells' delay there, ps (firmware, lane's characterisation)
     - 10, 321.2 to 322.0
     - 8, 382.3 to 386.5
     - 9, 295.3 to 299.5
   * - group-delay ripple at the trained code, % (lane's characterisation)
     - 10.3
     - 25.2
     - 6.3
   * - h1, SCAN and trims 0 to 3, threshold steps (firmware on the model)
     - 23, 0, 0 0 0 0
     - 19, 0, 0 0 0 0
     - 23, -1, 0 0 0 0
   * - sampling phase after the bit's transmit edge, ps (model, picked again after training)
     - 1626
     - 1719
     - 1574
   * - eye height at an estimated 1e-12, mVppd (model, 1.5 mV rms noise, 8 ps rms jitter; limit 25)
     - 134.0
     - 85.5
     - 134.2
   * - eye height at the same estimate with the measured TIA noise, mVppd (model, blocks)
     - 132.0 (1.74 mV rms)
     - 83.6 (1.70 mV rms)
     - 132.0 (1.76 mV rms)
   * - eye width at an estimated 1e-12, UI (model, same assumptions; stretch limit 0.45)
     - 0.72
     - 0.66
     - 0.74

Training retrained once at every corner, because the phase at the trained codes moved by more than 25 ps
from the phase at the reset codes. SCAN came back to 0 at tt and slow and to -1 at fast, because the
model's two conditional eyes sit nearly symmetric about zero. The transistor lane's eyes after a one and
after a zero differ by 2.7 mV at tt, 1.1 mV at slow and 8.1 mV at fast. The centring itself is shown by
the logic bench's ``path_offset`` case below.

The firmware settles on delay codes well above 250 ps (322 ps at tt, 382 to 387 ps at slow, 295 to 299 ps
at fast). A wider tap spacing lets the four post-cursor taps reach further into the channel's long tail,
which the 14 dB trace spreads over about 2 ns, so the eye opens further than at T/2. The delay rows of the
specification are read at the code nearest 250 ps, as the plan sets, and the cells hold them there. At the
trained code the ripple is 25.2% at slow, where the cells run at their lowest current.

The model agrees with the transistors within 20% at every corner (5.6, 16.2 and 0.2%). The transmitter
rests at the common mode before the first bit, as a running link's data does: a rest at a zero left the
board trace's slow tail, which the model's 25 ns window does not hold, decaying through the compared bits
and cost the TIA eye about 9 mV at slow. Before the slicer and tap DAC were drawn, the TIA output's
samples lagged the model's by 16 ps at tt, 28 ps at slow and 7 ps at fast and were 2 to 6% smaller (a fit
on the lane runs of commit bcae612); the delay line at its operating level gives about 6 ps of the lag at
slow. That fit was not repeated on the present lane. Both attempts are in the record of the
model-agreement attempts.

Drawing the slicers and tap DACs lowered the slow corner most. Their extracted loads take the summing
node's bandwidth at slow from 1.61 to 1.45 GHz (blocks bench), the TIA eye at slow from 115.2 to 97.9
mVppd and the model's eye at 1e-12 from 103.1 to 85.5 mVppd (CI runs of commits 1d664ea and 81fb5d7,
which also differ in the slicer's resize). At tt and fast the eyes moved by less than 5 mV.

.. image:: plots/training_tt.png

The model's bathtub at tt, at the trained codes, gives the width at 1e-12:

.. image:: plots/bathtub_tt.png

Other traces
~~~~~~~~~~~~

The same transistor lane, with the firmware's codes found on the model at the same corner, also runs over
the 18 dB channel (bench ``lane_long``) and, in the short-channel mode, over a 6 dB trace (bench
``lane_short``). The 6 dB trace is the same 12 cm trace model as the other two, fitted at a lower loss.
In the short-channel mode delay cells 3 and 4 are powered down (``en_long`` low) and the firmware trains
TAP0 to TAP2, H1 and DELAY. Both run at tt with the summing node, slicers and tap DACs extracted (the CI
run of commit 81fb5d7; ``signoff sim signoff/rxlane.toml lane_long --corner tt`` and ``lane_short`` run
the same benches; the delay line's in-place AC run carries a 1 Tohm shunt on every node, which its
operating points need with cells 3 and 4 powered down).

.. list-table::
   :header-rows: 1

   * - Figure
     - 18 dB channel
     - 6 dB trace, short-channel mode
   * - PRBS7 errors, 127 bits compared (lane)
     - 0 (stretch row ``prbs_18db``, met)
     - 0 (row ``lane_short``)
   * - TIA eye against +-h1, mVppd (lane)
     - 74.9
     - 306.1
   * - noiseless eye on the same bits and phase, mVppd (model), and agreement
     - 79.8, 6.6%
     - 315.5, 3.1%
   * - energy, pJ/bit (lane)
     - 16.9
     - 16.0
   * - trained taps 0 to 4 (firmware on the model)
     - -9, +25, 2, -9, -1
     - -6, +31, -4, 0, 0
   * - trained delay code, and the cells' delay there, ps
     - 5, 381 (ripple 28%)
     - 16, 267 to 277 (cells 1 and 2)
   * - h1, SCAN, sampling phase (ps)
     - 18, 0, 1731
     - 24, 0, 1545
   * - eye height and width at an estimated 1e-12 (model, 1.5 mV rms noise, 8 ps rms jitter)
     - 53.7 mVppd, 0.59 UI
     - 280.2 mVppd, 0.77 UI

Over the 18 dB channel the firmware widens the tap spacing further, to delay code 5 (about 381 ps a
cell), where the cells' group-delay ripple reaches 28%, and the lane is error-free with 75 mV of eye. The
short-channel lane opens a far wider eye on its lower loss with three taps.

Entering the mode moves the TIA output common mode by -0.17 mV and the common mode at the inputs of taps 3
and 4 by -11.7 mV (``short_tia_cm_shift_mv`` and ``short_tap_input_cm_shift_mv``, the lane's operating
point with ``en_long`` low against high), so the powered-down cells keep taps 3 and 4 biased and the TIA
where calibration left it.

Slicer offset
~~~~~~~~~~~~~

The offset bench (``benches/offset.sp``) holds one slicer with its threshold DAC, biased from
``bias_gen``, clocked at 1 GHz through ``clk_buf`` from a 50 ohm source, with its input at the TIA's output
common mode (0.594 V) through the TIA's output resistance (519 ohm a side) and its output loaded like the
retiming flip-flop's first stage. In one run, on the transistors of one mismatch sample, it finds the raw
offset by bisection on the input, trims it with the calibration's own search (the two ends, then seven
steps of successive approximation, each the majority of 32 decisions), and finds the residual offset the
same way. The transient is noiseless, so the 32 decisions agree unless the slicer sits within its own
resolution.

Figures from ``signoff sim signoff/rxlane.toml offset --samples 20`` on the netlists of commit 9a1df20
with the slicer extracted from the layout of commit 8a7aa34 (the kit's mismatch models, signoff's fixed
seeds, tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of 20 samples
     - Spread
     - Specification
   * - raw offset, mV (magnitude)
     - 26.8
     - standard deviation of the 20 magnitudes 6.6, their rms 10.3
     - printed
   * - raw offset, signed, mV (``raw_signed_mv``, the input at which q turns high)
     - -26.8 and +17.7
     - mean -2.9, standard deviation 10.1
     - the plan's sigma 8, missed
   * - offset after trim, mV
     - 1.41
     - 0.09 to 1.41
     - at most 10
   * - trim code
     - +26
     - -19 to +26
     - within -64 to +63

Before the slicer's resize (schematic, commit 1d664ea) the signed raw offset had a standard deviation of
13.8 mV. The preamplifier's input and threshold pairs set most of what is left. Twice their widths
would add about 8 fF of input load a side to each of the four slicers, which took the summing node's
bandwidth at slow from 1.77 to 1.50 GHz on the schematic, so the summing node's bandwidth, not the
slicer's speed or kickback, bounds their area. The row ``slicer_offset_sigma`` of the pending list holds
the miss.

No sample was out of the trim range. The trim lands on the highest code whose decisions are still 1, so
the residual stays below one threshold step (about 1 mV). The 20 samples above took 23 minutes on two
cores beside two lane benches, about 140 CPU seconds a sample.

Lane logic and firmware
~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (``python3 -m rxlane.logic_bench``, in the CI run of commit e33ea1d, RTL on Verilator
through cocotb and the reset test on Icarus) drives the RTL's register bus from the firmware and its demultiplexer
input, every ck250 cycle, from the model's bit-level lane at the codes that the RTL outputs. The lane is
the stored tt block set (``tests/cases/lane_data_tt.npz``). Every case passed: 0 failures, the calibration
failure flagged, and no unknown output after reset.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Where it runs
   * - ``train_rtl``
     - calibration and the H1 and TAP1 searches (51 of 179 candidates, 489,187 cycles) give the same trims,
       codes and candidate scores as the firmware on the model alone, and a frozen window is error-free
     - RTL, noiseless lane (a noiseless, periodic lane with WINDOW 127 gives counts that do not depend on
       where a window starts); the firmware stops after the TAP1 search (``--stop-after TAP1``), because the
       whole search, about 1.7 million cycles, does not fit in the bench's five CPU minutes
   * - ``cal_fail``
     - an offset of 120 mV on slicer 2 sets ``cal_fail`` and the firmware reports it
     - RTL
   * - ``cal_timeout``
     - a slicer whose decisions alternate ties every step, and calibration ends with ``cal_timeout`` after
       1728 cycles; the firmware returns within its poll bound
     - RTL
   * - ``quiet_input``
     - every tap at zero reads ERRORS 0xFFFF
     - RTL
   * - ``tap_saturation``
     - TAP writes of +-32 and +-100 read back and drive +-31; TRIM0 50, H1 60 and SCAN past the clamp set
       ``clamped``
     - RTL
   * - ``path_offset``
     - 50 mV at the tap inputs (33 mV at the TIA output at the trained taps) moves SCAN by 32 steps against
       34 expected, and the frozen window is error-free
     - model alone, 1.5 mV rms noise
   * - ``phase``
     - training from the reset codes at the model's phase and 100 ps after it, each with an error-free
       frozen window
     - model alone, 1.5 mV rms noise
   * - ``word_output``
     - 1600 bits come out on ``word`` in order at 125 MHz and match PRBS7
     - RTL
   * - ``short_mode``
     - entering the short-channel mode takes ``en_long`` low and the TAP3 and TAP4 pins to 0, TAP3 and TAP4
       read 0 and ignore writes, and the calibration flags of STATUS show ``recal`` alone; calibration in the
       mode gives the model's trims within one step and clears it, a count window that carries the mode
       keeps it, and leaving takes ``en_long`` high and sets ``recal`` again
     - RTL, noiseless lanes, the stored tt lane while ``en_long`` is high and the stored short-channel lane
       while it is low
   * - ``short_train``
     - the firmware in the short-channel mode calibrates first, keeps ``short_channel`` in every CONTROL
       write, searches H1, TAP0 to TAP2 and DELAY but not TAP3 and TAP4, and ends with an error-free frozen
       window in the mode
     - model alone, 1.5 mV rms noise

The whole bench, with its 10 cases, took 105 s of CPU in that run. The two short-channel cases take the
stored short-channel lane (``tests/cases/lane_data_short_tt.npz``, block
figures at tt with ``en_long`` low), whose tap 0 input falls by 4.9 dB from 10 MHz to 1 GHz against
11.5 dB in the stored 14 dB lane. On it the firmware in the mode trained taps -4, +31, -3, 0, 0, delay code
18, H1 21 and SCAN -1 (model alone, 1.5 mV rms noise), and the frozen window was error-free.

The Yosys synthesis check (``make rtl``) maps the logic to 2191 generic cells.

Place and route
~~~~~~~~~~~~~~~

``flow/run.sh`` takes ``rtl/`` through the kit's stock ORFS flow for ihp-sg13g2 (``$FLOW_HOME``), from
Yosys with its slang front end to a routed block in ``build/flow/``, and the ``flow`` bench
(``python3 -m rxlane.flow``) then times the routed database with OpenSTA twice, with the slow Liberty
(1.08 V, 125 C) alone and then with the fast one (1.32 V, -40 C), each with the block's SPEF. The flow
repairs at both corners (``CORNERS = slow fast``) with 50 ps of setup and hold margin, and repairs timing
again once the clock tree is built, against the SDC read with propagated clocks.

The SDC (``flow/constraint.sdc``) has ck250 at 4 ns and a derate of 5% early and late on cell and net
delays. The demultiplexer words arrive 125 ps (minimum, fast) to 260 ps (maximum, slow) after the rising
edge of ck250, from the block figures (the demultiplexer outputs after their ck180 source edge, less
ck250's own delay after that edge), and the logic takes them on the falling edge. The register bus and the
release of ``rst_n`` come from a master on ck250 with 1.6 ns of clock to output and wiring, and
``read_data`` and ``word`` leave 1.6 ns for wiring and the next register's setup. The DAC codes must settle
within the cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Specification
   * - worst setup slack, slow / fast, ns
     - 0.103 / 0.437
     - at least 0
   * - worst hold slack, slow / fast, ns
     - 0.073 / 0.065
     - at least 0
   * - violations left by the detailed router
     - 0
     - 0
   * - derate, early and late
     - 5%
     - at least 5%
   * - clock
     - 250 MHz
     - at least 250 MHz
   * - standard cells, fill excluded
     - 3562
     -
   * - core area, um2, and utilisation
     - 104 564, 49.9%
     -
   * - run time of the flow, wall and CPU, minutes
     - 9.7, 15.9
     -

The figures come from the ``flow`` bench in the CI run of commit 920fa04 (2026-12-20; the run of e33ea1d and
a run of ``python3 -m rxlane.flow`` on the same RTL gave the same slacks and counts). The worst setup path at slow runs from the resolved bits of
``rx_speculation`` to the PRBS checker's error count, and the worst hold path at both corners from the
register bus (``write_data``) to the ``recal`` flag. Only the router's own
checks were run on the block. Its DRC, LVS and antenna rules were not checked, because the flow's
``make lvs`` fails as installed, and one RC extraction (nominal) serves both Liberty corners.

.. image:: plots/flow_routed.png

Blocks
~~~~~~

The block figures come from the ``blocks`` bench of the CI run of commit 81fb5d7 (``signoff sim
signoff/rxlane.toml blocks --corner CORNER`` runs the same bench), with the summing node, slicers and tap
DACs extracted and every other block schematic with junction areas and estimated wire loads. The in-place figures are taken in the
lane's analog path behind the 14 dB channel at the reset codes: the large-signal gains from a DC sweep of
the transmitter (0.05 Vppd up to each stage's long-run level), the TIA output noise from ``.noise`` with
KLU off, and the pad load from the pads' admittance at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench)
     - tt
     - slow
     - fast
     - Plan
   * - code nearest 250 ps
     - 21
     - 31
     - 16
     -
   * - delay of the four cells in place at that code, ps
     - 250.1 to 251.5
     - 249.9 to 252.5
     - 246.0 to 250.0
     - 237.5 to 262.5
   * - delay at codes 0 and 31, ps
     - 489, 216
     - 547, 251
     - 439, 192
     - +-25% around 250
   * - group-delay ripple to 1 GHz, %
     - 5.9
     - 6.3
     - 5.8
     - at most 10
   * - cell DC gain in place, worst of the four, dB
     - +0.16
     - +0.38
     - +0.12
     - 0 +-0.25
   * - cell IM3 at 0.35 Vppd, dB
     - -32.9
     - -34.7
     - -32.3
     - below -30
   * - cell IM3 at 0.3 Vppd, dB
     - -36.6
     - -38.2
     - -36.2
     -
   * - cell gain at 0.25 Vppd against small signal, dB
     - -0.03
     - -0.08
     - +0.01
     -
   * - cells in place, large-signal against small-signal gain, worst of the four, %
     - +1.1
     - -1.9
     - +1.8
     - within 2
   * - tap lower pairs in place, large-signal against small-signal gain, worst of the five, %
     - -1.3
     - -1.5
     - -1.2
     - within 2
   * - long-run level at tap 4's input for 0.45 Vppd at the pad, Vppd
     - 0.237
     - 0.246
     - 0.244
     - 0.25
   * - delay cell supply, mA
     - 4.63
     - 5.53
     - 4.39
     - 5
   * - circuit load on each pad at 1 GHz, beside the pad capacitor and the ESD diodes, fF
     - 128.0
     - 126.1
     - 130.5
     - at most 100
   * - kit ESD diodes on each pad at 1 GHz, fF
     - 51.9
     - 54.3
     - 49.9
     -
   * - TIA output noise, 1 MHz to 10 GHz, mV rms
     - 1.74
     - 1.70
     - 1.76
     - at most 1.5
   * - model's composition against the lane's own AC, % of peak
     - 3.1
     - 3.5
     - 2.0
     -
   * - summing-node bandwidth with four slicers, GHz
     - 1.64
     - 1.45
     - 1.80
     - at least 1.4
   * - summing-node peaking, dB
     - 0.49
     - 0.29
     - 0.54
     - at most 1
   * - Gilbert stack headroom above saturation, mV
     - 81.5
     - 50.9
     - 78.1
     - at least 50
   * - full-scale tap gain
     - 3.07
     - 2.72
     - 3.31
     - about 3
   * - TIA output common mode, V
     - 0.59
     - 0.64
     - 0.56
     - 0.55 to 0.75
   * - threshold step, mV
     - 0.99
     - 0.99
     - 0.94
     - 1 +-20%
   * - threshold at code 255 (fit), mV
     - 253
     - 251
     - 238
     - about 185 needed
   * - slicer resolve time for 1 mV, ps
     - 369
     - 551
     - 251
     - 350 at slow
   * - slicer kickback, single side, mV
     - 2.0
     - 1.3
     - 3.0
     - 5
   * - sampling delay ck0 / ck180, ps
     - 9.2 / 4.3
     - 28.5 / 21.8
     - -3.2 / -11.4
     -
   * - demultiplexer margin (decisions +-30 mV), ps
     - 245
     - 156
     - 180
     - at least 150
   * - ck250 after its ck180 source edge, ps
     - 395
     - 553
     - 289
     -
   * - demultiplexer outputs after the ck180 source edge, ps
     - 571 to 573
     - 809 to 813
     - 415 to 416
     -

With decisions of +-10 mV, the slicer to retiming setup margin at slow is 158.2 ps (``python3 -m
rxlane.blocks.clocking slow --input-mv 10``, the slicer's schematic of commit 9a1df20), against 137 ps
before the slicer's resize and the 150 ps that the plan asks. That run was not repeated on the extracted
slicer; with +-30 mV decisions the blocks bench gave 158.3 ps on the schematics and 156.0 ps with the
summer, slicer and tap DAC extracted.

Summing node, drawn
~~~~~~~~~~~~~~~~~~~

The summing node (``summer``: five Gilbert taps with their 0.5 pF degeneration capacitors, the TIA with
its bias and common-mode loop, and the 2 pF compensation capacitor) is drawn.
``layout/summer.py`` draws it with gdstk from the kit's PCells, which ``layout/kit.py`` evaluates
through KLayout's Python, and reads every W, L and finger count from ``circuits/summer.spice`` and the
files that it includes. Its floorplan, track orders, trunk positions and Metal4 line heights are tables
in the script, so a resize that keeps every finger count redraws without hand edits. The script stops
unless every device of the netlists, the MIM capacitors included, is drawn once with all of its
fingers, and unless each device's nets are those that its row's tracks carry. ``make layout`` writes
``build/gds/summer.gds`` in about 2 s; the GDS is never committed.

The summing node is a pair of Metal4 lines across the middle of the block, sump 1.2 um above its centre
line and sumn 1.2 um below it. We call this pair the spine. Taps 0 to 2 stand above the spine, and tap 3,
the TIA and tap 4 below it, drawn as mirror images, so every column starts at the spine with the devices
that load the summing node. A tap column holds, from the spine outward:

- the quad, drawn on its drains: quads 1 and 4 share one 32-finger device on sump, their sources
  alternating between ap and an, and quads 2 and 3 a second one on sumn, so no sump drain lies beside a
  sumn drain;
- the lower pair as ten 8-finger units in two rows (p n p n p, then n p n p n);
- the degeneration resistor;
- the tails as two 48-finger pieces interdigitated on their shared ground source (drains in ABBA order),
  with the degeneration capacitor over them.

The TIA is split into two halves, mirror images of each other on either side of a bias column. Each
half holds, from the spine outward, M5, M3 as two 30-finger rows, R1, the M3 cascode, M4 and R2, so
the output node is confined to the last four rows. The bias column holds R3 next to the spine, then the
tail-bias, replica and error-amplifier devices. The compensation capacitor lies over the R2 rows.

Every row has its source and drain tracks (Metal2) over the active area or under it, its gate tracks
above it and a substrate or well tie at its foot. A track runs only over its own net's devices and on
to its net's trunk. Each net of a column has one Metal3 trunk, and the nets that leave a column (ibias,
the supplies and the TIA's internal bias nets) run on Metal4 lines at fixed heights near their own
tracks. ibias and vss cross from one side of the spine to the other on Metal5 straps at the block's
left edge. Of two rows that carry the same pairs, the second takes its tracks in reverse order, so each
side of a pair gets the outer slot once. The tap inputs and weights and the outputs are labelled on
their tracks inside the block, and ibias, vdd and vss on their Metal4 lines.

.. image:: plots/summer_layout.png

The figure is ``make layout-plot``, the drawn layers of the flattened top cell.

``signoff run signoff/summer.toml`` on commit 3ea3215 finds no DRC violation in the kit's KLayout deck
(density and antenna rules are not run), an LVS match of 75 devices and 25 ports, and 2380 fF of
wiring capacitance extracted (capacitance only, no wire resistance). The block
measures 129.5 by 192.5 um (24 929 um2). The planted layout fault (a missing via row on tap 3's
summing-node trunk) is caught by LVS.

The extracted wiring on the nets that set the bandwidth (``signoff extract signoff/summer.toml`` on the
same commit, the sum of the capacitors on each net):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring, fF
     - Largest parts, fF
   * - sump, sumn
     - 217.5, 217.1
     - 149 to the quad sources (ap, an), 38 to vdd, 11 to vss, 3.3 between the two sides
   * - outp, outn
     - 15.2, 15.0
     - 9.3 to the cascode sources (m3p, m3n), 3.2 to vss
   * - x0p, x0n (tap input)
     - 19.8, 19.5
     -

Most of this is the PCells' own Metal1, which no floorplan changes. Each finger's drain stripe couples
about 0.82 fF to its source stripe across the gate (Magic on a lone pair of 8 um fingers), so the 160
quad fingers on each side of the summing node carry about 131 fF to their sources, M5 about 20 fF to
vdd, and the cascode about 8 fF from each output to its source.

The deck ``benches/sum_ac.sp`` drives the tap inputs through 100 ohm a side, sets the weights through
five tap DACs (tap 1 at +24, the others 0), and loads the output with 16 fF of wire a side and the four
slicers. The extracted columns come from ``signoff run signoff/summer.toml`` in the CI run of commit
81fb5d7, where the slicers and tap DACs of the bench are drawn and extracted too, so the row
``sum_bw_extracted`` is judged on layouts alone and met. The schematic columns come from ``signoff sim
signoff/summer.toml sum_ac --schematic`` on the same circuits.

.. list-table::
   :header-rows: 1

   * - Figure (sum_ac)
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - bandwidth, GHz (at least 1.4 at slow, extracted)
     - 1.916
     - 1.640
     - 1.716
     - 1.450
     - 2.066
     - 1.803
   * - peaking, dB
     - 0.53
     - 0.49
     - 0.37
     - 0.29
     - 0.52
     - 0.53
   * - low-frequency gain, tap 1 at +24
     - 1.925
     - 1.925
     - 1.642
     - 1.642
     - 2.088
     - 2.088

The row is met with 3.5% of margin at slow, against the 10% that the summer's drawing aimed at. With the
slicer before its resize, drawn smaller (24.4 by 83.4 um), the same run gave 1.532 GHz at slow (commit
1d664ea). The resized slicer's input load went from 10.5 to 12.0 fF a side and its drawing puts 5.7 fF of
wiring on each input, and the lane's benches now simulate the drawn slicers and tap DACs too.

The schematic column has no wiring at all. The drawn summer, slicers and tap DACs take 13 to 16% of the
bandwidth, 15.5% at slow.

The lane carries the summer's effect into the eye. The lane figures below predate the half-swing
taps and this drawing. They come from ``signoff sim signoff/rxlane.toml lane``
at each corner (extracted summer; the CI run of commit 7ac7b9f gives the same figures) and
``python3 -m rxlane.bench lane --local CORNER`` (the summer's schematic), both on the circuits of that
commit with C3 at 10.6 um, each with the codes that the firmware found on the model at that corner:

.. list-table::
   :header-rows: 1

   * - Figure (lane)
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - PRBS7 errors, 127 bits compared
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - TIA eye against +-h1, mVppd (at least 60 at slow, extracted)
     - 141.2
     - 137.5
     - 99.3
     - 102.8
     - 137.7
     - 127.1
   * - summing-node bandwidth in the blocks characterisation, GHz
     - 1.841
     - 1.685
     - 1.600
     - 1.454
     - 2.061
     - 1.904

The extracted summer also loads each delay cell's port B more than its schematic, which moved C3 of the
delay cell from 11.2 to 10.6 um to keep the group-delay ripple within its row.

Slicer, drawn
~~~~~~~~~~~~~

``layout/slicer.py`` draws the slicer from ``circuits/slicer.spice`` with the kit's PCells and the
shared drawing primitives of ``layout/kit.py``, its rows, tracks, trunks and straps written as tables in
the script. The two halves are mirror images about a vertical axis in every layer up to
Metal3, the input and threshold pairs sit in two-row common-centroid quads with their cascodes at the
outer ends, the latch's input pair in two crossed rows on the clocked tail, and the clock's trunk runs on
the axis and enters between the halves. The core and logic rows are drawn upside down, so the latch
nodes' buffers meet the logic's gates at the row boundary. The drawing is 26.0 by 148.0 um (3848 um2),
with 42 devices and 9 ports matched by LVS and 254.4 fF of extracted wiring. The slicer's design note
gives the rows and the wiring of each net.

The deck ``benches/slicer_resolve.sp`` drives the slicer as the blocks bench does: its inputs from the
TIA's output common mode through the TIA's output resistance, its thresholds through the threshold DAC's
output resistance and capacitance at code 0, its clock from a 50 ohm source with 30 ps edges through the
bench's inverter pair, each output into the retiming flip-flop's input stage. It steps the input between
+1 and -1 mV in every reset phase and prints the later of the two delays from the clock's mid-swing to the
output's. Figures from ``signoff run signoff/slicer.toml`` (extracted) and ``signoff sim
signoff/slicer.toml slicer_resolve --corner CORNER --schematic``, on the netlist of commit 9a1df20 and the
layout of commit 8a7aa34 (the layout of commit 8613a1c draws the same shapes and gives the same figures):

.. list-table::
   :header-rows: 1

   * - Figure (slicer_resolve)
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 1 mV resolved, ps after the clock edge (at most 350, extracted)
     - 326.9
     - 369.1
     - 484.6
     - 539.7
     - 228.2
     - 253.3

The row ``slicer_resolve_extracted`` is missed at tt and slow and stands in ``signoff/pending``. At slow
even a +-50 mV input takes about 346 ps on the schematic, so the row needs a faster latch than the
StrongARM in this kit at 1.14 V and 100 C. The record of the slicer's resolve-time attempts holds four
attempts, among them a double-tail latch that was faster but decided repeated bits wrongly. With the
input held for two edges at a time (+, +, -, -), a scratch copy of the deck on the extracted netlists
decided every +-0.5 mV bit correctly at every corner and every +-1 mV bit at slow. The lane's benches
simulate the drawn slicer.

Tap DAC, drawn
~~~~~~~~~~~~~~

``layout/tap_dac.py`` draws the tap DAC from ``circuits/tap_dac.spice`` on the shared primitives of
``layout/kit.py``, with its floorplan, the array's deal, its track order and its trunks written as tables
in the script. The reference diode, the 32-unit source, the binary sources and the spare unit are 96 unit
fingers (1 um, L 0.5 um) in two rows of 50 fingers with a dummy at each end, dealt in drain pairs
mirrored about the centre, so every weight of two or more units has its centroid at the array's centre.
One PMOS row holds the sign and steering switches and the code inverters' PMOS, one NMOS row the replica
diodes, their resistor, the bias mirror and the inverters' NMOS. The drawing is 46.9 by 79.5 um (3730
um2), with 39 devices and 11 ports matched by LVS and 364.7 fF of extracted wiring.

The deck ``benches/tap_steps.sp`` holds the extracted tap DAC driving tap 1 of the extracted summer, with
the other four tap DACs and the four slicers in place, all extracted, and steps tap 1 through its 63
codes, taking each weight as the DC gain from the tap's input to the TIA output from two operating points
at +-20 mV. It prints the smallest and the largest step between neighbouring codes against the mean step.
Figures from ``signoff run signoff/tap_dac.toml`` in the CI run of commit 81fb5d7 (extracted, with the
resized slicer drawn), the same to three decimals as on commit 300e300, where they equalled those of
``signoff sim signoff/tap_dac.toml tap_steps --schematic`` within 3e-6, since the extraction adds only
capacitance:

.. list-table::
   :header-rows: 1

   * - Figure (tap_steps)
     - tt
     - slow
     - fast
   * - smallest step against the mean step, LSB (at least 0.5)
     - 0.686
     - 0.632
     - 0.694
   * - largest step against the mean step, LSB
     - 2.375
     - 2.650
     - 2.315

The weight rises faster than linearly with the code, from steps of about 0.69 LSB near code 0 to 2.3 to
2.6 LSB at the ends of the range, and stays monotonic. The row ``tap_step_extracted`` is met at every
corner on layouts alone.

Delay cell, drawn
~~~~~~~~~~~~~~~~~

``layout/delay_cell.py`` draws the delay cell from ``circuits/delay_cell.spice`` on the shared primitives
of ``layout/kit.py``, as one column of full-width rows: the tune-gated tails at the foot, the common-mode
sense pairs, gm0, the two gyrator quads (each common-centroid over two rows), gm2 with the hold switches,
the feedback sources and cascodes, and the PMOS source arrays with a dummy finger at each end at the top.
Every device with a terminal on a port lies in the middle rows, so the port trunks stay near 100 um. The
drawing is 83.9 by 439.6 um (36 898 um2), and LVS matches its 2483 extracted fingers to the schematic's
devices. The extracted wiring on the ports, a net's capacitance to every other net and to the substrate,
is 93 fF a side on port A, 44 fF on port C and 69 fF on port B, with 5 to 6 fF between the two sides of each
port. About half of it comes with the devices themselves, from the Metal1 source and drain stripes of the
PCells (about 0.11 fF per um of width at L 0.13 um), so it grows with the widths. C2 and C3 are trimmed
against that wiring.

The deck ``benches/delay_cell.sp`` drives the extracted cell through 18.75 ohm a side from the
termination's divider, loads it with a second extracted cell and the extracted summing node's tap inputs
(its five tap DACs and four slicers in place), and sets both cells' tune currents from ideal sources at the
tune DAC's design current, 5 uA x (9 + code). After codes 0 and 31 a bisection finds the code nearest
250 ps, where it prints the delay at 10 MHz, the group-delay ripple to 1 GHz, the DC gain and the cell's own
supply. Figures from ``signoff run signoff/delay_cell.toml`` on commit e2ed0c7 (extracted) beside
``signoff sim signoff/delay_cell.toml delay_cell --corner CORNER --schematic`` on the same commit
(schematic):

.. list-table::
   :header-rows: 1

   * - Figure (delay_cell deck)
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - code nearest 250 ps
     - 14
     - 22
     - 19
     - 31
     - 12
     - 19
   * - delay at that code, ps
     - 247.0
     - 250.5
     - 249.6
     - 258.9
     - 249.8
     - 248.8
   * - delay at codes 0 and 31, ps
     - 427, 184
     - 519, 219
     - 454, 216
     - 559, 259
     - 413, 173
     - 494, 202
   * - group-delay ripple to 1 GHz, %
     - 3.1
     - 3.6
     - 5.5
     - 7.8
     - 3.1
     - 3.8
   * - DC gain at that code, dB
     - -0.22
     - -0.13
     - -0.21
     - -0.21
     - -0.07
     - +0.05
   * - cell supply at that code, mA
     - 4.94
     - 6.39
     - 5.81
     - 7.90
     - 4.72
     - 6.04

The drawn cell is 17 to 23% slower than its schematic at the same current, so it needs a higher code at
every corner. At slow the row ``delay_extracted`` (237.5 to 262.5 ps) is met only at the last code, with
3.6 ps to spare, so the tune range has no code left there once the cell is drawn (``delay_range_slow`` in
``signoff/pending``). IM3 at 0.35 Vppd is not in this deck; the ``blocks`` bench gives it in the Blocks
table above for the cells that the lane simulates.

Planted faults
~~~~~~~~~~~~~~

Six slips that a designer could make are planted, each as a patch to a copy of the project (in
``tests/faults/``, whose first lines say that it is a deliberate test bug), and each must turn a passing
item of sign-off into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``logic_speculation`` (``rx_speculation``)
     - the speculation select takes the first resolved bit of the previous cycle as the bit before the next
       cycle's first bit, where it must take the last one
     - the logic bench (row ``logic_bench``)
   * - ``layout_open_via`` (summing node layout)
     - the Via2s that join tap 3's summing-node trunk to its tracks are left out
     - LVS of ``signoff/summer.toml`` (tap 3's quad drains open)
   * - ``slicer_pair_drains_crossed`` (slicer layout)
     - the latch's input pair on the clocked tail is drawn with its drains crossed, each half on the other
       half's drain
     - LVS of ``signoff/slicer.toml``
   * - ``delay_cell_c3_open`` (delay cell layout)
     - the stack that joins C3's bottom plate to the outn trunk stops at Metal4, so the plate on Metal5 is
       left open
     - LVS of ``signoff/delay_cell.toml``
   * - ``summer_r1_long`` (``circuits/tia.spice``)
     - both R1 feedback resistors entered with l=50u in place of 5u, about 13 kohm instead of 1.35 kohm
     - row ``sum_bw_extracted`` of ``signoff/summer.toml``: the summing node's band falls to 0.42, 0.36 and
       0.49 GHz at tt, slow and fast against at least 1.4 (``signoff run signoff/summer.toml --only spec`` on
       a patched copy with the summer redrawn, extracted)
   * - ``tia_cascode_length`` (``circuits/tia.spice``)
     - the M3 cascodes entered with L=1.3u in place of 0.13u
     - row ``model_eye``: the cascodes pass only about half of M3's current, the full-scale gain falls to
       0.22 at slow and the model's eye to -10.6 mVppd (``python3 -m rxlane.bench blocks --local slow`` on
       the patched schematic); the summing node's bandwidth rises instead of falling, so ``sum_bw`` no
       longer catches it

Both circuit faults in the summing node are redrawn from the patched netlist by the fault's build, so the
layout still matches its schematic and the extracted netlist carries the slip. The CI run checks each at
every corner on the extracted summer. ``summer_r1_long`` is aimed at the summer's own AC deck, the
shortest bench whose row it moves, and ``tia_cascode_length`` at the ``blocks`` bench, which the lane's
configuration reruns at three corners for it. Both slips that were planted before in the lane's
configuration widened the band (R1 at a tenth of its length, ``summer_r1_short``, and the longer
cascodes), so neither could have been aimed at ``sum_bw_extracted``. The cascodes at a tenth of their
width (w=8u) widen it too (2.58, 5.75 and 1.58 GHz at tt, slow and fast, same run), because they starve
M3 like the longer ones.

With the resized TIA, R1 with width and length exchanged (w=5u l=1u, the slip planted before) gives about
66 ohm, below 1/gm3, so the TIA's gain changes sign and the summer's characterisation refuses the weights.
A bench that stops is no catch, so that slip was replaced by the shortened R1.

Other slips were tried and not planted. A tap DAC's magnitude bits in the wrong order (reversed, or bit 4
with bit 0 or bit 3) are won back by the firmware's search, and the model's eye stays at 88 to 137 mVppd
(the stored typical lane with the weights permuted). R1 at a tenth of its length is below the kit's 0.5 um
minimum for rppd, so the PCell would not draw what the netlist says. A degeneration resistor ten times too
long leaves the model's eye at 34 mVppd at tt, too close to its row. The slicer's input pair with L=2.6u or
W=80u in place of 0.26u and 8u takes the summing node's bandwidth at slow to 0.85 and 0.89 GHz (``sum_ac``
on the extracted summer), but the slicer then never decides within the clocking bench's sampling search,
and a bench that stops is no catch. The threshold DAC's sign switches with their gates exchanged are
caught by ``offset_trimmed`` (62.7 to 93.7 mV in every one of the 20 samples at tt, against 0.03 to 1.09 on the
circuits of that time),
but a fault runs its row's samples one after another, which took 30 minutes, beyond the time that CI aims
at, so it is not among the four.
