Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only the specification and the plan,
and again later by reading the plan against the specification. Each finding below is a failing case worked
through the plan's own numbers. The table keeps the fix and what covers it now. Where the part that a
finding concerns is not built yet, the rule is written into that part's description here and the finding
stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A threshold range of +-127 steps is too small, and a clamped threshold inflates the scan score. With an
       eye of +-85 mV, h1 of 18 mV and one slicer trimmed +50, every H1 code from 45 to 127 scores the full
       scan, so H1 trains far too high and a threshold lands inside its eye edge.
     - blocks the lane
     - Threshold DACs of sign and 8-bit magnitude (+-255 steps). A window with any clamped threshold fails in
       the scan, in the logic and in the model (``STATUS.clamped``).
     - Threshold step and range printed by the ``blocks`` bench at every corner (``threshold_step_mv``,
       ``threshold_range_mv``). Logic bench case ``tap_saturation`` (TRIM0 = 50, H1 = 60 and SCAN past the
       clamp set ``STATUS.clamped`` in the RTL). ``tests/test_bitlevel.py::
       test_window_past_the_clamp_is_flagged_and_fails``, ``tests/test_firmware.py::
       test_clamped_windows_do_not_count_as_good`` and ``tests/test_training.py::
       test_eye_wider_than_the_threshold_range_keeps_h1_inside_it`` (model with an eye wider than the range).
   * - DR-2
     - Training from a closed eye. With H1 at 0 and the taps at reset, every candidate scores 0 and the first
       candidate wins.
     - blocks the lane off the peak
     - Reset TAP1 = +24. Search H1 first, then the taps, DELAY and H1 again. Score by the least error count
       where no step is error-free, and ties keep the current code. Phase picked at the reset codes and again
       after training.
     - Logic bench case ``phase`` (the firmware on the bit-level model from the reset codes, at the model's
       phase and 100 ps after it, both trained with an error-free frozen window) and
       ``tests/test_training.py::test_training_100_ps_off_the_peak_climbs_out_and_retrains``;
       ``tests/test_firmware.py::test_closed_eye_climbs_by_least_error_count`` and
       ``test_tie_keeps_the_current_and_the_earlier_code``. The lane prints the codes it used.
   * - DR-3
     - The DELAY search is blind if the model holds one delay code. Code 0 then fails ``delay_min`` and the
       eye drops by 21%.
     - costs delay rows and model agreement
     - The ``blocks`` bench measures the delay cells in place at all 32 codes at every corner, the model holds
       each, and the delay rows are read at the code nearest 250 ps.
     - ``blocks`` figures ``delay_min_ps``, ``delay_max_ps``, ``delay_ripple_pct`` and ``delay_code_250ps``;
       the lane prints ``delay_code`` and ``delay_at_code_ps``; model test that two delay codes score
       differently.
   * - DR-4
     - The even streams' parallel load races their own shift edge if ck250 is divided from ck0.
     - blocks the lane at a corner
     - Every shift register runs on ck0, each stream is first retimed on the phase opposite to its slicer, and
       the divider runs on ck180, so every load is 500 ps from every shift edge.
     - ``demux_margin_ps`` printed by the ``blocks`` bench at every corner (with +-30 mV decisions); known-
       pattern tests of the bit order through the transistor demultiplexer and of the lane bench's word
       reading. The retiming flip-flop carries a lockup latch, because the odd streams' retiming and first
       shift share a ck0 edge. With +-10 mV decisions the slicer to retiming setup at slow is 137 ps, below
       the 150 ps budget (pending ``demux_margin_slow``).
   * - DR-5
     - The sampling phase leaves out the clock path, so the slicers sample one buffer delay late.
     - degrades margin
     - The sampling delay is measured from the bench clock source through ``clk_buf`` with its real load to
       the slicer's effective sampling instant, and the model subtracts it when it places the clock edges.
     - ``sampling_delay_ps`` printed by the ``blocks`` bench. ``make phase-sweep`` ran once at tt: the lane
       is error-free from -100 to +100 ps around the model's phase and its TIA eye is widest at +25 ps
       (96.6 against 95.1 mVppd), within the 25 ps budget (``doc/records/phase_sweep_tt.txt``).
   * - DR-6
     - With +1 dB of gain per delay cell, tap 4 sees 0.71 Vppd on long runs, beyond the cell's linear range.
     - degrades margin
     - DC gain 0 +-0.25 dB per cell, and the delay code scales every transconductor of the cell. Three
       attempts at the cell itself failed at the pad's full swing, so the termination now halves the pad
       signal and the line carries 0.225 Vppd on long runs, with IM3 below -30 dB at 0.35 Vppd.
     - ``delay_gain_db``, ``delay_im3_db`` and ``delay_large_signal_gain_db`` printed by the ``blocks``
       bench at every corner: IM3 at 0.35 Vppd is -32.9, -34.7 and -32.3 dB at tt, slow and fast; the DC
       gain in place is +0.38 dB at slow (``signoff/pending``).
   * - DR-7
     - TAP code -32 has no tap DAC code, so full negative scale jumps to zero.
     - degrades margin
     - TAP writes saturate to -31..+31 in the register block and in the model.
     - Logic bench case ``tap_saturation`` (writes of +-32 and +-100 read back +-31 and drive the DAC pins at
       magnitude 31), the RTL self-check (``make rtl-selftest``) and ``tests/test_bitlevel.py::
       test_writes_saturate``.
   * - DR-8
     - The short-channel mode starves taps 3 and 4 and moves the TIA operating point.
     - degrades margin once the mode lands
     - With ``en`` low a cell holds its outputs at the common mode on a keep-alive current. CONTROL bit 3
       (``short_channel``) takes ``en_long`` low and clears TAP3 and TAP4, which then read 0, drive 0 and
       ignore writes. Every change of mode clears ``cal_done``, stops a calibration that is running and sets
       ``STATUS.recal`` until the next ``cal_start``. The firmware keeps the mode in every CONTROL write,
       searches neither TAP3 nor TAP4 in the mode, and ends with the status ``recal`` without freezing when
       the mode changed under it.
     - Block level: the ``lane_short`` bench figures ``short_tia_cm_shift_mv`` (the TIA output common mode
       with ``en_long`` low minus high) and ``short_tap_input_cm_shift_mv`` (the worst shift of the common
       mode at the inputs of taps 3 and 4). Logic bench cases ``short_mode`` (RTL: entering the mode takes
       ``en_long`` low and the TAP3 and TAP4 pins to 0, writes to them are ignored, ``recal`` is set and
       cleared by a calibration run in the mode, and leaving takes ``en_long`` high and sets ``recal``
       again) and ``short_train`` (the firmware on the bit-level model in the mode calibrates first, keeps
       the mode in every CONTROL write, trains H1, TAP0 to TAP2 and DELAY, and the frozen window is
       error-free). The RTL self-check (``make rtl-selftest``), ``tests/test_bitlevel.py::
       test_entering_the_short_channel_mode`` and ``test_mode_and_lane_data_must_agree``,
       ``tests/test_firmware.py::test_short_channel_search_skips_tap3_and_tap4``,
       ``test_short_channel_mode_kept_in_every_control_write`` and
       ``test_calibration_without_recal_cleared_gives_recal``, and ``tests/test_training.py::
       test_short_channel_training_searches_three_taps`` and
       ``test_short_channel_training_on_the_stored_short_lane``. The logic bench's two cases run on the
       stored short-channel lane (``tests/cases/lane_data_short_tt.npz``, block figures at tt with
       ``en_long`` low). In the ``lane_short`` run outside signoff at tt (schematic summer) the TIA output moved
       by -0.04 mV and the inputs of taps 3 and 4 by -3.2 mV at most when the mode was entered.
   * - DR-9
     - A shunt-feedback TIA with gm3 R1 near 7 peaks by about 2.7 dB, which the bandwidth row cannot see.
     - degrades margin
     - Peaking at most 1 dB.
     - ``sum_peaking_db`` printed by the ``blocks`` bench; stretch row ``sum_peaking``.
   * - DR-10
     - The Gilbert stack may lack headroom under a summing node one Vgs above ground.
     - unproven
     - At least 50 mV of Vds above saturation on every stack device at the slow corner.
     - ``sum_headroom_mv`` printed by the ``blocks`` bench at every corner (51 mV at slow). The TIA holds its
       current through a summing-node loop referenced to a replica of M3, so the stack keeps its headroom
       when vdd falls.
   * - R2-1
     - A dead signal path scores as the widest error-free eye. With every tap at 0 the TIA output is quiet,
       all four thresholds are positive for SCAN from +61 to +195, every decision is 0, and a PRBS7 checker
       that predicts from received bits counts no error, so TAP1 = 0 wins the search.
     - blocks training
     - The checker and the model report a saturated error count for any window that is unlocked or holds
       seven zeros in a row, which PRBS7 never does; the logic bench gets a quiet-input case.
     - Logic bench case ``quiet_input`` (every tap at zero reads ERRORS 0xFFFF through the RTL),
       ``tests/test_bitlevel.py::test_quiet_lane_saturates`` and ``test_all_ones_and_all_zeros_saturate``,
       and the RTL self-check. The lane itself compares with the sent bits.
   * - R2-2
     - A path offset reaches the TIA through a tap and is neither trimmed nor centred. With 25 mV of offset at
       TAP1 = +24 the TIA output moves by 29 mV, the scan scores the same run as a centred eye, and operation
       at SCAN = 0 keeps 1 mV of margin.
     - causes errors in operation
     - After training the firmware writes the centre of the winning scan run to SCAN and keeps it there. Test
       on the model with a 30 mV path offset.
     - Logic bench case ``path_offset`` (the firmware on the bit-level model with 50 mV at the tap inputs,
       about 30 mV at the TIA output at the trained taps, moves SCAN by the offset within 3 steps and the frozen
       window is error-free), ``tests/test_training.py::test_scan_centres_a_path_offset`` and
       ``tests/test_firmware.py::test_scan_set_to_the_centre_and_kept``. The ``lane`` bench prints both
       conditional eyes and the eye at the thresholds as SCAN leaves them (``tia_eye_plus_mv``,
       ``tia_eye_minus_mv``, ``tia_eye_at_scan_mv``).
   * - R2-3
     - The demultiplexer outputs race the clock tree of the synthesised logic, because both use the rising
       edge of ck250 and the logic's clock arrives after its tree.
     - corrupts words at a corner
     - The logic captures the demultiplexer outputs on the falling edge of ck250, and the flow's minimum and
       maximum input delays come from the demultiplexer and divider simulations at the fast and slow corners.
     - ``demux_clk_to_q_min_ps`` and ``demux_clk_to_q_max_ps`` printed by the ``blocks`` bench at every
       corner. At fast the outputs change about 125 ps after the ck250 edge at the demultiplexers, which
       confirms the case. ``rx_speculation`` captures the demultiplexer words on the falling edge of ck250, and
       the logic bench drives them that way (cases ``train_rtl`` and ``word_output``). The flow's SDC
       (``flow/constraint.sdc``) takes its minimum and maximum demultiplexer input delays from the fast and
       slow figures.
   * - R3-1
     - Halving the lower pairs' degeneration alone (460 to 110 ohm) to double their Gm drops gm*Rdeg/2 from
       1.8 to 0.4, and a long run at 0.225 Vppd still steers 63% of a pair's tail, so the taps would compress
       by 4 to 12% and the model's eye would stay above the transistors'.
     - costs model_agreement
     - Lower pairs and tails twice as wide on twice the current (1 mA a side) at half the degeneration
       (231 ohm), so gm*Rdeg/2 stays near 1.8. The delay cells' terminations carry about gm0's current, so they
       compress with gm0 instead of against it.
     - ``blocks`` bench at every corner: every tap's lower pair within 1.2 to 1.5% and every cell within 1.1
       to 1.9% of its small-signal gain in place, from 0.05 Vppd to its long-run level (``tap_large_signal_pct``,
       ``delay_large_signal_pct``); ``model_agreement`` at every corner (5.6, 16.1 and 0.0% at tt, slow and
       fast on the extracted summer, with the transmitter resting at the common mode before the first bit).
   * - R3-2
     - Less degeneration bootstraps less of each lower pair's gate capacitance, so every tap input grows and
       loads port B of every cell and the x0 node.
     - costs delay_ripple or model_agreement
     - Tap input capacitance measured with the lower pairs' sizing (318 fF a side at tt on the schematic, with
       the degeneration capacitor), and the delay cell's C2 and C3 retrimmed against 240 fF of tap load. The
       pad load is read from the pads' admittance at every corner.
     - ``delay_min``, ``delay_max`` and ``delay_ripple`` met at every corner on the extracted summer (5.8 to
       6.3% ripple); ``pad_load_ff`` printed by the ``blocks`` bench (126 to 131 fF against the plan's 100 fF,
       in ``signoff/pending``); at slow the code nearest 250 ps is the last one (31), so the tune range has
       no margin there (``signoff/pending``).
   * - R3-5
     - The lanes cost 3.9 CPU seconds a bit and the benches shared their block characterisations, which the
       project's rules forbid; without the sharing the CI run would grow past its budget.
     - degrades margin (CI time)
     - No bench reads another's results. Only ``blocks`` characterises in full; the lanes take the summer,
       the slicer's thresholds, the clocking's sampling delay and the delay line in place. The lane transient
       runs with KLU and a 40 ps step limit, and the clocking with KLU, each checked against ngspice's
       defaults at tt (TIA eye within 0.15 mV, clocking figures within 0.2 ps).
     - ``doc/records/cpu_time.rst``; the CI time and CPU minutes of each closing run (pending row
       ``ci_time`` while above 30 minutes).
   * - R4-1
     - At slow the code nearest 250 ps was already 31 (249.9 to 252.5 ps in place) before any drawn wiring, and
       the delay falls only as about the current to the -0.52 there, while gm0's tail and the port A
       terminations' tail kept only 8 to 10 mV above saturation at the ss crossings. The drawn cell's wiring
       adds to C1 to C3, which are mostly device capacitance already, so a drawn cell would not reach 250 ps.
     - costs the delay rows at slow
     - The cell and its tune DAC carry 1.25 times the current (units of 5 uA, 45 to 200 uA), every tune-gated
       device is twice as wide at that current, the pairs 1.4 to 1.5 times, and the six port cascodes keep
       their width so that their drain capacitance stays off the ports. On the schematic with 10 fF a side of
       wiring the code nearest 250 ps is 12 to 24 at the three corners and the four crossings. The drawn
       cell's ports carry 38 to 86 fF a side of extracted wiring, about half of it inside the devices, so
       the drawn cell is about 25% slower than its schematic and still misses at slow; gm0's tail in cell 1
       keeps 16 to 22 mV at the ss points against 30.
     - ``delay_min``, ``delay_max`` and ``delay_ripple`` at every corner in CI on the schematic cells;
       ``delay_extracted`` in the delay cell's own configuration; the tail margins in the crossed-corner
       record; pending rows ``delay_cell:spec:delay_extracted``, ``delay_range_slow`` and
       ``delay_tail_margin``.
   * - R4-2
     - ``delay_extracted`` holds the drawn cell at ideal tune currents, while the real tune DAC gave 146 to
       150 uA at code 31 at ss against 160 uA of design and 2 to 8% more at ff, 8 to 12 ps of the row's
       25 ps window, so the cell's own row could pass while no real code held 250 ps.
     - lets a row pass while the specification's delay row fails
     - The tune DAC is cascoded on both sides: every NMOS mirror device and the reference under a cascode
       from a replica, and a wide-swing cascoded PMOS mirror at 1:1 whose cascode bias follows the tune
       current. The design current is written once, as ``tune_unit`` and ``tune_fixed`` in the delay cell's
       deck, and the ``blocks`` bench reads it there and prints ``tune_current_error_pct``. The delay rows
       stay in place on the real DAC.
     - Row ``tune_current`` (within +-3%) at every corner in CI; -1.47 to +1.32% over the 32 codes at 67
       points of the operating range (bias_gen alone into copies of the cell's tune diode, schematic).
   * - R4-3
     - Both circuit faults widened the summer's band (R1 at a tenth of its length lowers the summing node's
       impedance, and the longer M3 cascodes starve M3), so neither could fail ``sum_bw_extracted`` if it were
       aimed at the summer's AC deck, and each reran the ``blocks`` bench at three corners.
     - fails CI; misses the CI budget
     - ``tia_cascode_length`` stays on ``model_eye`` in the ``blocks`` bench. The other circuit fault is now
       ``summer_r1_long`` (both R1 at ten times their length), aimed at ``sum_bw_extracted`` in the summer's
       own configuration, which it narrows to 0.42, 0.36 and 0.49 GHz at tt, slow and fast. The drawn blocks'
       configurations run beside the lane's, and no command bench runs more than one ngspice at a time under
       signoff.
     - Each fault caught in the CI log of two whole runs of commit eda0c08: ``summer_r1_long`` by
       ``sum_bw_extracted`` (0.36 GHz at slow), ``tia_cascode_length`` by ``model_eye`` (-9.8 mVppd at slow),
       in 43.1 and 54.8 minutes against 51.4 before (the record of the CI run's load).
