Load of a whole CI run
======================

signoff runs the benches and corners of a configuration side by side, one run on each core that ``-j``
gives it. Until commit 4c74206 the ``lane`` and ``blocks`` benches each ran up to four ngspice at once
inside their one run, and ``make check`` ran the three drawn blocks' configurations before the lane's,
each on every core, with pytest beside them. The CI run then carried up to three times as many
simulations as the machine has cores, and an offset sample that takes 3.4 minutes alone ran past its
10-minute time-out in one run of commit e7b0d57.

Since commit eda0c08 a command bench runs one ngspice at a time under signoff (``--jobs`` is 1 unless a
designer asks for more by hand), and ``make check`` runs pytest and then the summer, slicer and tap DAC
configurations one after another on one core, beside the lane's configuration on the other cores
(``signoff run ... -j 1`` and ``-j 7`` on 8 cores). The machine then carries at most one simulation a
core. The flow's router still uses two threads inside its one run.

How the load was sampled
------------------------

Each run below is ``.ci/run`` on a fresh clone of the commit with a copy of shared/ beside it, CI=true,
an empty HOME and ``/usr/bin/time -v``, on the 8-core machine. Beside it a shell loop read, every 10
seconds, the number of ngspice processes (``pgrep -c -x ngspice``), the load averages and the count of
running tasks (``/proc/loadavg``), and in the runs after the change also the age of every bench process
(the ``rxlane`` commands and signoff's ngspice runs of the deck benches), whose last age is that run's
length to within 10 seconds.

Before: commit 4c74206
----------------------

This is commit e7b0d57 with this session's copy of the lock, which changes only the slicer's locked row
(its records of attempts) and adds the delay cell's limits, which no configuration includes yet. Four
scratch runs of ours overlapped it: two runs of the summer's configuration at ``-j 3`` from minute 3.6
to 5.5 (up to six ngspice, during the tap DAC's step bench), a run of the slicer's configuration at ``-j
1`` from minute 23 to 25, pytest from minute 31.6 to 35.1, and one ngspice run (a lane deck rerun by
hand) from minute 40.3 to the end. They add at most one process to the lane's phases.

The run passed in 51.4 minutes and 291.3 CPU minutes (user 17189 s, system 290 s). The sources and the
drawn blocks' runs, with pytest beside them, took 10.1 minutes, the lane's spec phase 31.4 minutes and
its planted faults 9.9 minutes.

.. list-table::
   :header-rows: 1

   * - Phase
     - Minutes
     - ngspice at once, most (mean)
     - Load average over 1 minute, highest (mean)
     - Samples with more than 8 ngspice
   * - sources, drawn blocks and pytest
     - 10.1
     - 9 (3.2), of which six were the scratch runs
     - 8.6 (4.3)
     - 7 of 61
   * - lane, spec
     - 31.4
     - 26 (8.5)
     - 20.0 (9.6)
     - 65 of 187
   * - lane, planted faults
     - 9.9
     - 17 (9.7)
     - 13.7 (10.0)
     - 32 of 59

The first 10 minutes of the lane's spec phase carried 16.2 ngspice on average (26 at most, load average
15.8 on average), with the three ``lane`` and three ``blocks`` benches at up to four each beside the
offset samples, and the remaining 21 minutes 4.9. The offset samples that started
then took 7.9 and 8.5 minutes against their 10-minute time-out; those that started once the ``blocks``
benches had ended took 2.0 to 3.1 minutes.

After: commit eda0c08
---------------------

The first run passed in 43.1 minutes and 236.4 CPU minutes (user 13979 s, system 203 s). The sources took
0.2 minutes. The lane's spec phase took 34.0 minutes and its planted faults 8.9 minutes, while pytest
(3.9 minutes) and the summer, slicer and tap DAC configurations (about 25 minutes, 19.6 of them the tap
DAC's step bench at three corners one after another) ran beside it on one core and ended at minute 29.3.

.. list-table::
   :header-rows: 1

   * - Phase, first run
     - Minutes
     - ngspice at once, most (mean)
     - Load average over 1 minute, highest (mean)
     - Samples with more than 8 ngspice
   * - lane, spec, with pytest and the drawn blocks beside it
     - 34.0
     - 8 (5.2)
     - 8.8 (6.4)
     - 0 of 198
   * - lane, planted faults
     - 8.9
     - 3 (2.9)
     - 3.5 (3.1)
     - 0 of 53

The second run, on the same commit straight after the first, passed in 54.8 minutes and 296.6 CPU
minutes (user 17477 s, system 318 s). The lane's spec phase took 41.6 minutes and its planted faults
13.0 minutes, and the drawn blocks' chain ended at minute 35.2. It simulated the same work, every figure
of the lane's rows again equal to the first run's, with nothing else of ours on the machine, yet the
same simulations cost 25% more CPU time, and most runs took longer in about that proportion (the 14 dB
lanes 18.6 to 20.0 minutes against 16.3 to 17.5). The cause was not looked into. Its load stayed within
the cores as in the first run.

.. list-table::
   :header-rows: 1

   * - Phase, second run
     - Minutes
     - ngspice at once, most (mean)
     - Load average over 1 minute, highest (mean)
     - Samples with more than 8 ngspice
   * - lane, spec, with pytest and the drawn blocks beside it
     - 41.6
     - 8 (5.2)
     - 8.7 (6.4)
     - 0 of 242
   * - lane, planted faults
     - 13.0
     - 3 (2.9)
     - 4.5 (3.4)
     - 0 of 76

Every figure of the lane's rows in the first run equals that of the run before the change, value for
value.

A third run, of commit b4d97b1, whose layout scripts are rewritten but draw the same shapes, passed in 58.7 minutes and 313.9 CPU minutes (user 18559 s, system 278 s),
with nothing else of ours on the machine. The lane's spec phase took 45.4 minutes and its planted faults
13.0 minutes, the drawn blocks' chain ended at minute 36.7, and the 14 dB lanes took 20.6 to 22.0
minutes. Every figure of the drawn blocks' rows equals the second run's, and so does every figure of the
lane's rows but three in the last digits: the TIA eye at slow (97.8923 against 97.8918 mVppd) and the
model agreement at slow and fast (16.2262 against 16.2269% and 0.169913 against 0.169912%). The tap
DAC's drawing now starts at the origin, 0.4 um right of and 2.0 um below the old one, so its extracted
netlist lists the same devices and capacitances in another order and with other internal net names.
That is the only difference found between the two runs' extracted netlists (compared with the element
names dropped and the lines sorted), so the last digits follow the order in which ngspice takes the
elements. The same work again cost more CPU time, about 6% more than in the
second run. At most 8 ngspice ran at once (4.7 on
average), the load average over 1 minute stayed at or below 9.2, and none of the 343 samples held more
than 8 ngspice.

Each bench's longest run against its time-out
---------------------------------------------

A bench's ``minutes`` is at least three times its longest run in a whole CI run. The fault runs are
those of the planted faults, each in its own copy of the project.

.. list-table::
   :header-rows: 1

   * - Bench (configuration)
     - Runs in a CI run
     - Longest before, minutes
     - Longest after, first run (second run)
     - ``minutes``
   * - ``lane`` (rxlane)
     - 3
     - 20.0
     - 17.1 (19.7)
     - 105
   * - ``lane_long`` (rxlane)
     - 1
     - 13.1
     - 15.3 (19.6)
     - 105
   * - ``lane_short`` (rxlane)
     - 1
     - 12.4
     - 15.6 (20.0)
     - 105
   * - ``blocks`` (rxlane)
     - 3, and 3 under ``tia_cascode_length``
     - 9.6 (the fault runs were not timed)
     - 9.8 (10.4), fault runs 8.6 (12.6)
     - 75
   * - ``offset`` (rxlane)
     - 20
     - 8.5
     - 3.0 (3.9)
     - 20
   * - ``flow`` (rxlane)
     - 1
     - 12.2
     - 12.4 (16.6)
     - 60
   * - ``logic`` (rxlane)
     - 1, and 1 under ``logic_speculation``
     - 2.1
     - 1.5, fault run 1.2 (2.4, fault run 3.9)
     - 15
   * - ``sum_ac`` (summer)
     - 3, and 3 under ``summer_r1_long``
     - not timed
     - 0.4 (0.7)
     - 30 (signoff's default)
   * - ``slicer_resolve`` (slicer)
     - 3
     - not timed
     - 0.2 (0.2)
     - 30 (signoff's default)
   * - ``tap_steps`` (tap DAC)
     - 3
     - about 7 (the phase's length)
     - 6.5 (8.2)
     - 45

Where the time goes now
-----------------------

With one simulation a core, the lane's spec phase follows the order in which signoff starts its runs,
which is the order of the rows: the three 14 dB lanes and the three ``blocks`` runs start at once, the
20 offset samples take the seventh core and then the cores that the ``blocks`` runs free at minute 10,
and ``lane_long``, the logic bench, the flow and ``lane_short`` start only after the last offset sample,
at minutes 17.4 to 18.5 of the first run (21.1 to 21.9 of the second). ``lane_short`` then ends the phase
at minute 34.1 (41.8). The planted faults' three ``blocks`` runs follow for 8.6 minutes (12.6) on three
cores, while the other cores stay idle. Against the run before the change, the CI run has three
``blocks`` runs fewer (the circuit fault moved to the summer's AC deck), and no run waits for a core
inside another run. The 14 dB lanes themselves take
about 17 minutes, 10 to 11 of them in their transient (the record of the lane benches' CPU time).
