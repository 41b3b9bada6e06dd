CPU time of the lane benches
============================

Every command bench simulates what it uses at its own corner, and no bench reads another's results.
``blocks`` characterises every block in full, prints every block figure and trains the firmware.
``lane``, ``lane_long`` and ``lane_short`` characterise only what their training and their transistor
lane use, and print their own figures. The transistor lane is the largest part of a lane bench, and the
clocking's searches are the longest chain inside ``blocks``. Both were made cheaper by solver settings
that were checked against ngspice's defaults at tt.

All figures here come from schematics with junction areas and estimated wire loads, at the typical
corner, on the circuits of commit 21bc3b7 (the attenuating termination). The machine was shared with
other work and was often fully loaded, so CPU seconds vary by up to about a third between runs made at
different times. Settings are therefore compared only between runs made side by side.

Characterisations
-----------------

The table gives the CPU seconds of each characterisation at tt, run one after another. The first
column was measured on commit 21bc3b7, before the lean modes and the solver settings, by the steps that
``python3 -m rxlane.cpu_time tt`` now runs, less the lean clocking. The second column is that command on
this branch, run later on a busier machine: the steps that did not change (summer, delay line,
linearity) took 1 to 35% longer there, which hides the 15% that KLU saves in the clocking. That saving
comes from the paired runs below.

.. list-table::
   :header-rows: 1

   * - Characterisation
     - Used by
     - CPU s on 21bc3b7
     - CPU s now
   * - summer (142 DC points, AC to 20 GHz, four headroom points)
     - every bench
     - 62.3
     - 69.9
   * - slicer thresholds (three searches of about eight transients)
     - lane benches
     - 66.5
     - 71.3
   * - slicer in full (thresholds, resolve time and kickback, input load)
     - blocks
     - 81.8
     - 110.0
   * - clocking, sampling delay alone
     - lane benches
     - (no such mode)
     - 115.3
   * - clocking in full (flop windows, margins, sampling delay)
     - blocks
     - 256.4
     - 271.6
   * - delay line in place, 14 dB channel (32 codes)
     - blocks, lane
     - 144.9
     - 195.0
   * - delay line in place, 18 dB channel
     - lane_long
     - 164.7
     - 201.1
   * - delay line in place, 6 dB trace, en_long 0
     - lane_short
     - 257.4
     - 282.1
   * - operating point with en_long high
     - lane_short
     - 13.2
     - 14.0
   * - delay cell linearity (one code)
     - blocks
     - 27.2
     - 28.1
   * - training and statistical eye, 14 dB
     - blocks, lane
     - 20.8
     - 14.9
   * - training and statistical eye, 18 dB
     - lane_long
     - 18.7
     - 18.0
   * - training and statistical eye, 6 dB
     - lane_short
     - 10.8
     - 10.1

The summer has no lean mode. Its four headroom points cost about 2 of its 62 seconds (60.2 s without
the three that the lane does not use), and its AC sweep hardly counts either (64.9 s with the sweep cut
to 8 GHz), because its 142 operating points take the time. The slicer's lean mode leaves out its
resolve and kickback transients and its input load. The clocking's lean mode runs no flop probes and no
margin search: its first run, the state and three search runs of the slicers alone. In the quieter
period of the first column it took 108.9 s with the default solver and 85.1 s with KLU, against 256.4 s
for the full search. The lane benches take the sampling delay from it, 27.1 ps for ck0 and 21.7 ps for
ck180 against 28.3 and 21.4 ps from the full search, both inside the searches' 4 ps brackets, and
training on either gave the same codes.

In every delay line in place, 13 or 14 of the 32 operating points that follow a change of the delay
code fall back to gmin stepping. The 6 dB trace with en_long 0 takes the longest of all the
characterisations.

The lane transient
------------------

The lane's step was held by its 20 ps step limit almost everywhere (7485 time points in 82.5 ns, of
which 4125 are the least that the limit allows), so the looser tolerances alone gained little. The runs
below compare the settings with ngspice's default options at the same 20 ps limit. Each ran the 155 bits
at the codes that training gave at tt (taps -4, +31, -7, -3, -6, delay code 8, h1 9, phase 1593.6 ps).

The figures agree closely when the decisions give the same error count, the TIA eye moves by less than
0.5 mV and no sample of the TIA output at the sampling instants moves by more than 0.5 mV. Half a
millivolt is half of a threshold step (0.97 mV at tt), so the trained thresholds cannot tell such a
change apart, and it is under 1% of the eye.

Command (the first five rows, run two at a time)::

    python3 -m rxlane.settings_check lane --corner tt --try "reltol=2e-3 trtol=10" \
        --try "reltol=2e-3 trtol=10 klu" --try "reltol=2e-3 trtol=10 max_step=40p" \
        --try "reltol=2e-3 trtol=10 klu max_step=40p"

.. list-table::
   :header-rows: 1

   * - Options, step limit
     - CPU s
     - Time points
     - Errors
     - TIA eye, mV
     - Largest TIA difference at the sampling instants, mV
   * - ngspice defaults, 20 ps (reference)
     - 939.8
     - 7485
     - 0
     - 67.793
     - 0
   * - reltol=2e-3 trtol=10, 20 ps (the deck before)
     - 884.6
     - 7398
     - 0
     - 67.799
     - 0.005
   * - reltol=2e-3 trtol=10 klu, 20 ps
     - 674.1
     - 7398
     - 0
     - 67.799
     - 0.005
   * - reltol=2e-3 trtol=10, 40 ps
     - 634.7
     - 5663
     - 0
     - 67.939
     - 0.104
   * - reltol=2e-3 trtol=10 klu, 40 ps (the deck until commit f4f33bd)
     - 525.1
     - 5663
     - 0
     - 67.939
     - 0.104
   * - reltol=2e-3 trtol=10 klu, 80 ps
     - 462.2
     - 5233
     - 0
     - 68.100
     - 0.292

The energy per bit moved from 13.657 to 13.652 pJ. KLU and Sparse gave the same time points, and
their waveforms differ by 3 uV at most. KLU stays off in the other decks, because it breaks ``.noise``
and can fail on an HBT operating point, and the lane deck and the clocking's runs have neither. KLU
also cannot place a nodeset on a node without a diagonal entry, such as that of a supply that feeds
nothing; ngspice then stops with "out of memory", which the benches report as a failure.

The 80 ps row was a rerun of the deck of the last check run (``build/work/settings_lane_tt/lane_try3``)
with its step limit set to 80 ps, by ``ngspice -b deck.cir``, compared with the same reference. It
also agrees within the tolerance, but it saves only another 12% and doubles the eye's change, and the
truncation error control already holds the step there, so the deck keeps 40 ps. Against the deck
before, the lane's transient now costs 41% less CPU time.

The deck's settings were also checked at slow, with ``python3 -m rxlane.settings_check lane --corner
slow``, which tries the deck's own settings against the same reference. At the codes that training gave
there (taps -5, +30, -4, -4, -5, delay code 8, h1 10, phase 1683.9 ps), both runs decided every bit
correctly. The TIA eye moved from 53.906 to 54.029 mV (+0.12 mV), the largest difference at the
sampling instants was 0.115 mV, and the CPU time fell from 875.4 to 568.9 s (-35%, 7249 against 5543
time points). The fast corner was not checked.

The looser tolerances stopped the fast lane once the transmitter rested at the common mode before the
first bit (commit db5d718): the fast lane bench failed with a too-small time step at 56.1 ns. Its deck,
rerun by ``ngspice -b deck.cir`` in the lane's own folder, stopped at the same instant with
``reltol=2e-3 trtol=10`` and no KLU (464.6 CPU s to there), and ran to its end with ``klu`` alone at the
40 ps limit (630.6 CPU s, 6621 time points). The deck now keeps ngspice's own tolerances with KLU and the
40 ps step limit. That setting was not compared with the reference at tt; the lanes of commit f4f33bd at
tt, slow and fast decided every bit correctly with it.

The clocking characterisation
-----------------------------

The clocking's figures agree closely when every clock buffer, divider and output delay moves by less
than 0.5 ps, every searched window, margin and sampling delay by less than 1 ps, and every supply
current by less than 2%. The searches find their boundaries in brackets of about 4 ps, so a change of
more than a quarter of that flips a search outcome. The supply currents are means of spiky waveforms
that no bench prints.

Command (run two at a time)::

    python3 -m rxlane.settings_check clocking --corner tt --try "klu" --try "reltol=2e-3 trtol=10 klu" \
        --try "klu max_step=30p"

.. list-table::
   :header-rows: 1

   * - Options, step limit
     - CPU s
     - Largest delay change, ps
     - Largest window or margin change, ps
     - Sampling delay ck0, ck180, ps
     - demux_margin_ps
     - Supply, uA
   * - ngspice defaults, 20 ps (reference)
     - 350.1
     - 0
     - 0
     - 28.31, 21.36
     - 245.27
     - 912.5
   * - klu, 20 ps (kept)
     - 296.7
     - 0.17
     - 0.002
     - 28.31, 21.36
     - 245.27
     - 906.7
   * - reltol=2e-3 trtol=10 klu, 20 ps
     - 251.7
     - 1.17
     - 2.31
     - 29.49, 22.13
     - 244.04
     - 906.4
   * - klu, 30 ps
     - 229.4
     - 4.00
     - 5.26
     - 29.66, 24.78
     - 249.14
     - 908.3

Only KLU is kept. The reference and the KLU run went side by side, and KLU took 15% less CPU time;
the other two ran later on a less loaded machine. The clocking's chain inside ``blocks`` is also shorter
because the searches' starting state is now solved beside its first run, which saves about 20 s of
wall time (the state costs 21 s in full and 6 s without the flop probes).

Bench times
-----------

Each bench was run at tt on this branch with ``/usr/bin/time -v python3 -m rxlane.bench NAME --local
tt --jobs 1``, two benches at a time, so its characterisations ran one after another. In the three lane
runs the clocking's starting state still ran beside its first run, which the ``blocks`` run no longer
did, and this shortens their wall time by a few seconds and leaves their CPU time as it is. With
``--jobs 4``, the default, they run in three chains side by side, and the bench's wall time is its
longest chain, then training, then the transient. The old benches ran three ngspice runs at once and
were not run again here. Their figures are composed from the characterisations on 21bc3b7 above and
the deck's transient before (884.6 s at 14 dB). The transients over the other channels were not run
with the old settings, so theirs are the new ones scaled by the 14 dB ratio (884.6 over 525.1).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, alone: CPU s (wall s)
     - Before, with the shared results: CPU s
     - Now, composed: CPU s (wall s at --jobs 4)
     - Now, run at --jobs 1: CPU s (wall)
   * - blocks
     - 593 (304)
     - 593 for the bench that simulated them first
     - 554 (about 220)
     - 771 (13:03)
   * - lane
     - 1478 (1189)
     - 933
     - 905 (691)
     - 856 (14:12)
   * - lane_long
     - about 1425 (about 1116)
     - about 1024
     - 896 (682)
     - 837 (13:53)
   * - lane_short
     - about 1679 (about 1279)
     - about 1279
     - 1087 (873)
     - 1087 (18:04)

Every lane run decided its 127 bits without an error, with TIA eyes of 67.94 mV (``lane``, at the
codes of the checks above), 34.10 mV (``lane_long``) and 155.6 mV (``lane_short``). The transients took
509 s (14 dB), 499 s (18 dB) and 592 s (6 dB, 6041 time points). The longest bench is now ``lane_short``, at about 14.6 minutes alone on this machine, because its delay line
in place takes 257 s and its transient is the longest. ``lane`` and ``lane_long`` follow at about 11.5
minutes, and ``blocks`` takes about 3.7 minutes against 5.1 before. Its longest chain is still the
clocking (about 200 s against 256 s), ahead of the delay line in place with its linearity run (172 s).

The whole CI run
----------------

The CI run of commit 920fa04 took 34.3 minutes and 180 CPU minutes on 8 cores, with the shared
results: the sources 1 minute, the sign-off benches side by side for 24.5 minutes (each 14 dB lane 16
minutes, lane_short 13.6, lane_long 12.8, the flow 9.8, each blocks 5.7, logic 1.9, the 20 offset
samples alongside, pytest beside them), then the three planted faults for 9 minutes (summer_r1_swapped
runs blocks at three corners, tia_cascode_length blocks at slow, logic_speculation the logic bench). The
estimate below applies the changes measured here to that run, with every corner taken to change as tt
does. It was not run, and the circuits have changed since that commit.

CPU time. At each corner, ``blocks`` and ``lane`` together go from 1526 to 1459 s (-67 s), ``lane_long``
from about 1024 to 896 s and ``lane_short`` from about 1279 to 1087 s at tt, and each of the four
``blocks`` runs of the faults saves 39 s. That is about 680 s less in this machine's seconds. Its runs
cost about 1.5 times what the CI run's did (884.6 s for the lane transient against about 600 s), so the
whole CI run would take about 172 CPU minutes, within the 200 aimed at. Without the lean modes and
the solver settings, removing the shared results would have cost about 40 of this machine's CPU minutes
more, about 27 of CI's.

Wall time. Each lane bench now simulates its own lean characterisation (about 3.5 minutes under CI's
load) instead of waiting about 5.7 minutes for the blocks bench's, and its transient costs 41% less.
At about two thirds of this machine's times, the lanes would take about 8 to 11 minutes each under
CI's load, with ``lane_short`` the longest and the flow (9.8 minutes) about as long. With about 6 CPU
minutes less in that stage and its longest bench 5 minutes shorter, the sign-off stage would take
about 17 to 20 minutes. The faults' blocks runs are about 28% shorter, about 6.5 minutes for that stage.
The whole CI run would then take about 25 to 28 minutes, which is within the 30 minutes aimed at but
not by much. ``lane_short`` is the longest bench; its delay line in place and its operating points
with gmin stepping are the next place to win time.

The whole CI run
----------------

The CI run of commit bcae612 (``.ci/run`` on a clean clone with an empty HOME, 8 cores) passed in 60.6
minutes and 305 CPU minutes (``/usr/bin/time``: user 17927 s, system 354 s). Three other workers'
simulations shared the machine during it, at a load average of 10 to 12. The sign-off spec phase took
42.6 minutes: the three 14 dB lane benches ran about 25 minutes each beside the three ``blocks`` benches
(10 minutes each) and the 20 offset samples, then ``lane_long``, ``lane_short`` (18 minutes each), the
flow (22 minutes) and the logic bench. The planted faults took 16.9 minutes, because each of the two
circuit faults runs the ``blocks`` bench at all three corners, six ``blocks`` runs in all.

The runs inside a bench slow down far more than their count of processes explains. In the CI's tt lane the
delay line's in-place AC (32 codes) took 250 s from its deck to its log, and its lane transient 1035 s;
the same AC deck rerun alone with ``ngspice -b`` took 81 CPU s, and the fast lane's transient alone 631
CPU s. The CI starts three lane and three ``blocks`` benches at once, each with up to four ngspice runs,
beside the offset samples, on 8 cores.

The run of commit 1d664ea, with the slicer and tap DAC drawn and each drawn block signed off before the
lane, passed in 62.1 minutes and 311 CPU minutes (user 18292 s, system 354 s), with another worker's
simulations on the machine (load average 10 to 13). The drawn blocks' runs took 9 minutes, 7 of them
the tap DAC's step bench (63 codes, two operating points each, on the extracted summer, tap DACs and
slicers at three corners), the lane's spec phase 39.4 minutes and its faults 13.9 minutes.

The run of commit 81fb5d7, with the slicer resized and every lane and ``blocks`` bench simulating the
drawn summing node, slicers and tap DACs, passed in 48.7 minutes and 283.4 CPU minutes (user 16727 s,
system 274 s) with nothing else running on the machine. The drawn blocks' runs took 8.5 minutes (the tap
DAC's step bench 7), the lane's spec phase 30.3 minutes and its faults 9.8 minutes, with pytest (3.7
minutes) beside the drawn blocks. This run and the one of commit 1d664ea differ in the machine's load as
well as in the circuits, so the two CPU figures do not tell what the extracted slicers and tap DACs cost.

A second run on the same circuits (commit d328199, which changed only documents) took 56.4 minutes and
326.8 CPU minutes (user 19277 s, system 331 s), the lane's spec phase 34.9 minutes and its faults 12.0
minutes, with no other run of ours on the machine. Nothing that the benches simulate differs between
the two runs, so the 15% between them comes from the machine; its cause was not looked into.

Where a lane bench's time goes
------------------------------

Since commit eda0c08 a lane bench runs its ngspice runs one after another under signoff, so the file times
of its run folders give each part's share. In the first whole CI run of that commit (the record of the CI
run's load), on the extracted summer, slicers and tap DACs:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Whole run, minutes
     - Transient
     - Summer
     - Clocking (sampling delay)
     - Delay line in place (32 codes)
     - Slicer, training and Python
   * - ``lane``, tt
     - 16.2
     - 10.2
     - 1.8
     - 1.4
     - 1.1
     - 1.7
   * - ``lane``, slow
     - 16.1
     - 10.0
     - 1.9
     - 1.2
     - 1.2
     - 1.8
   * - ``lane``, fast
     - 17.2
     - 11.2
     - 2.0
     - 1.4
     - 1.1
     - 1.5
   * - ``lane_long``, tt
     - 15.5
     - 10.5
     - 1.5
     - 1.2
     - 1.0
     - 1.3
   * - ``lane_short``, tt
     - 15.7
     - 10.5
     - 1.4
     - 1.3
     - 1.2
     - 1.3

The transient is about two thirds of every lane bench, and the characterisation less than a third. The
slicer's threshold runs reuse one folder, so their time is counted in the last column with training.

The tt lane deck of the run before the change (commit 4c74206, same circuits and codes) was rerun by hand
with ``rusage all`` after its ``tran`` line (``ngspice -b deck.cir`` in a copy of its run folder, one
other simulation on the machine). It took 743 CPU seconds: 623 s loading the devices, 27 s factoring and
8 s solving, with 6245 accepted and 417 rejected time points and 26 204 Newton iterations (3.9 a point).
KLU therefore leaves little to gain in the solver. The time goes into evaluating the PSP devices, once an
iteration, and the number of time points sets it.

Of those time points, 857 steps reach the 40 ps limit (the least that the limit allows is 2063 points)
and the median step is 6.9 ps. The step is set by the sources' breakpoints. The transmitter's PWL has
155 corners and the two 1 GHz clock pulses 641, 796 breakpoints in 82.5 ns or one every 101 ps, and
after each one ngspice restarts at a tenth of the step before it. 4713 of the 6245 points (5.9 a
breakpoint) lie within 100 ps after a breakpoint. The ck0 and ck180 sources start their edges 5 ps
apart (each phase's source carries its own sampling delay from the model, 27.1 and 21.7 ps at tt), so
320 pairs of breakpoints lie under 10 ps apart, and the second of each pair restarts from about 0.5 ps.
A bench that forwards both phases exactly 500 ps apart would put those pairs on one instant; that
changes the stimulus, so it was not tried here.

The bits outside the compared window cost about a fifth of the points: 664 time points lie before the
first sample that the comparison uses (2 ns of settling and 15 lead-in bits) and 642 after the last
compared bit (the flush bits and the last words), against 4939 in the window. The lead-in sets the
channel's memory at the first compared bits and the flush carries the last decisions through the
demultiplexers, so neither was shortened.

Nothing in the transient was changed: every setting that would cut its time points (a longer step
limit, looser tolerances) either has not been checked against ngspice's defaults on the present lane or
stopped the fast lane before (above). What was won is the schedule: with one ngspice a run and nothing
oversubscribed, a 14 dB lane took 16.1 to 17.2 minutes in the CI run against 19.6 to 20.0 minutes before,
when it ran four ngspice at a time on a machine carrying up to 26.
