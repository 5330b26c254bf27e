CI time estimate
================

CI runs ``.ci/run`` on a clean clone: the build, cargo test, pytest and the guard-ring check, then ``signoff run signoff/towl.toml``. Nearly all of its time goes to ngspice, in the spec group, which runs every row of the lock, and in the faults, which follow the spec group. CI must end within 60 minutes on the machine that runs it. ``tb/estimate.py`` (``make estimate``) gives the wall time of a whole run from the lock and from timed runs of each bench, so that the cost of a bench form is known before the bench runs in CI. Every figure on this page comes from a run named in it.

Runs of the lock
----------------

signoff makes one run of a row's bench at each of the row's corners, all five unless the row names fewer, and at each combination of the row's ``at`` points. A row with samples runs that many samples at tt alone. A run that two rows share is made once, so ``gate_off_swing`` and ``gate_off_pulses`` make five runs between them. A row whose figure is a cell's area runs no bench.

signoff starts the runs of the spec group in the order of the rows, those of ``signoff/towl.limits.toml`` first, on as many cores as it has, one ngspice thread each. The faults start when the spec group has ended, as many at once as there are cores. Each builds its copy of the tree and reruns the row that it must fail, one run after another (``-j 1``). A fault that LVS or its own command catches runs no bench. This is the order of the run folders' creation times in the build folders of C14 (six cores) and C15 (two cores), the clean-clone runs of ``doc/architecture.rst``.

Method
------

``tb/estimate.py`` reads the lock with the files that it includes and counts every run as above. Each run takes the ngspice time of a timed run of its bench: that of the same run folder where one was timed, else the mean of the bench's timed runs. A run's time is the "Total elapsed time" of its log, read by ``tb/budget.py``. A command bench's run is the sum of its ngspice logs, and one that started no ngspice counts nothing. The first folder given that holds a bench times it. The script refuses a timed run that simulated a drawn cell from its schematic (``cells.spice`` of each run folder names every cell and whether Magic extracted it), a missing, unfinished or unreadable log and a row whose bench the lock does not hold. A bench that the lock names and that is not written yet must be given a stand-in (``--stand-in pulse=column_time``) or be left out by name, and the table says which.

The wall time is the time before the spec group, the spec group and the faults. The spec group and the faults are each scheduled greedily in signoff's order, every run starting on the first core to come free. Greedy list scheduling of n jobs on m cores ends at most (1 - 1/m) of the longest job after the total divided by m (Graham), and the order decides where in that range it ends. The time before the spec group is 215 s, from the start of C15 on two cores to its first bench run, and is taken for eight cores too (C14 took 126 s on six). A fault's build is 49 s, the longest of C15's five. The checks of the faults that simulate nothing (10 s of LVS and 1 s of the guard-ring script in C15) are not counted.

The method was checked on the build folders of C14 and C15 at 55587e8, with that commit's lock and every run timed by its own log:

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Spec group, estimated and measured (min)
     - Faults, estimated and measured (min)
     - Whole run, estimated and measured (min)
   * - C15 (estimate V15)
     - 2
     - 60.6, 62.5
     - 8.6, 8.8
     - 72.8, 74.8
   * - C14 (estimate V14, 126 s before the spec group)
     - 6
     - 29.1, 29.7
     - 5.5, 5.4
     - 36.7, 37.2

The estimate runs 2 to 3% short of the spec group. It leaves out signoff's post scripts and the writing of each run folder, which likely make up the difference, and it should be read with that margin.

Solver
------

KLU (``.options klu``) is taken only where it gives every figure that ngspice and the post script print to the printed digit, the trig, targ and at times of the measures included, at the same corner and point as the default solver (``doc/line.rst``, Solver).

SU20 ran ``startup`` and a copy of its deck with ``.options klu`` at aa8c323, in one ``signoff sim`` with ``-j 2``. NK1 ran ``noise`` at tt twice at once at aa8c323, and NK2 ran it beside a copy of ``tb/noise.py`` whose noisy transients carry ``.options klu``. On the extracted stage at 9bd0e74 the committed decks ran as W3 (below), and K30 and K31 ran copies of them with the other solver at the same points, from a configuration in build/ that includes ``signoff/towl.toml`` and repeats each row for its copy. The mismatch pair ran with ``--samples 2``, so that both drew the seeds of samples 1 and 2. K32 ran the column deck's copy at sf_cold. K33 repeated the dead-time, injection, gate-off, mismatch (nominal) and drift pairs at ss_hot, and K34 the restorer pair, the committed decks first and the copies after them.

The runs shared the machine with other users, at load averages of 3 to 12 on its 8 cores. From W3's drift run on, the CPU time of every run, read every 2 s, stayed within 1% of its elapsed time, so each run had a core to itself. The two solvers of a pair did not always run at the same load, so their times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Deck
     - Point
     - Result
     - Default, KLU (s)
     - Run
   * - ``bias_startup.sp``
     - tt and ff_cold, ramps of 1 and 100 us
     - differ at all four points, I0's error at ff_cold after the 1 us ramp 0.12485 against 0.1241%, the line current's 0.872049 against 0.872029% at tt, and at times of the measures
     - 45.7, 31.5 (tt, 1 us)
     - SU20
   * - ``tb/noise.py unit``, noisy transient
     - tt
     - two default-solver runs of one tree and seed differ (variance 10.8 against 5.2%), as a KLU run does (2.4 against 6.3%)
     - 57.3, 56.3 (transient)
     - NK1, NK2
   * - ``stage_tuning.sp``, extracted stage
     - tt at -40 and 125 C, 1.62 and 1.98 V
     - every delay and every row figure equal, 4 to 8 of the 110 values differ a run: the output areas by up to 0.06% and ``extra_output_ns`` by up to 0.66 ps
     - 152.7 to 185.9, 83.6 to 115.9
     - K30
   * - ``stage_deadtime.sp``, extracted
     - tt, Ve 2.3 and 3.3 V
     - equal
     - 27.5 and 28.9, 25.2 and 25.8
     - K30
   * - ``stage_inject.sp``, extracted
     - tt, Ve 2.3 and 3.3 V
     - equal
     - 33.3 and 35.1, 27.5 and 24.3
     - K30
   * - ``stage_gateoff.sp``, extracted
     - tt, Ve 3.3 V
     - equal
     - 32.8, 33.5
     - K30
   * - ``stage_deadtime.sp``, extracted
     - ss_hot, Ve 2.3 and 3.3 V
     - equal at 2.3 V, at 3.3 V ``dead_s`` 5.048202e-08 against 5.048201e-08 s and ``bottom_v`` in its last digit
     - 28.5 and 28.5, 22.7 and 21.7
     - K33
   * - ``stage_inject.sp``, extracted
     - ss_hot, Ve 2.3 and 3.3 V
     - ``aval_to_x_s`` in its last digit at both points (2.168367e-09 against 2.168368e-09 s at 2.3 V), ``inject_width_s`` at 2.3 V
     - 28.7 and 28.8, 22.3 and 25.2
     - K33
   * - ``stage_gateoff.sp``, extracted
     - ss_hot, Ve 3.3 V
     - ``cathode_low`` 2.641905e-02 against 2.641906e-02 V
     - 34.1, 29.7
     - K33
   * - ``stage_mismatch.sp``, extracted
     - ss_hot, nominal
     - equal
     - 22.3, 15.1
     - K33
   * - ``stage_drift.sp``, extracted
     - ss_hot
     - equal
     - 118.1, 91.4
     - K33
   * - ``stage_mismatch.sp``, extracted
     - tt, nominal and samples 1 and 2
     - equal
     - 30.4, 26.6 and 29.4; 14.8, 18.0 and 15.1
     - W3, K31
   * - ``stage_drift.sp``, extracted
     - tt
     - equal
     - 107.7, 105.8
     - K30
   * - ``stage_restorer.sp``, extracted
     - tt
     - equal, 287 values
     - 199.3, 244.0
     - K30
   * - ``stage_restorer.sp``, extracted
     - ss_hot
     - equal, 287 values
     - 335.9, 196.3
     - K34
   * - ``stage_armlead.sp``, extracted
     - tt, Ve 2.3 V
     - ``clamp_v`` 3.096271e-08 against 3.096275e-08 V
     - 49.6, 17.6
     - K30
   * - ``stage_armfall.sp``, extracted
     - tt
     - ``cathode_end`` 3.116791e-08 against 3.116811e-08 V
     - 27.5, 9.4
     - K30
   * - ``column_time.sp``, schematic stage
     - tt
     - the KLU run failed its operating point (gmin and source stepping, a singular matrix at ``xbias.s2``) and was stopped after 1334 s with no figure
     - 646.9, stopped
     - W1
   * - ``column_time.sp``, extracted
     - tt
     - equal
     - 1238.8, 343.3
     - W2, K31

The start-up deck and the noisy runs of ``tb/noise.py`` keep the default solver, and their comments name SU20, NK1 and NK2. The ARM-lead and ARM-fall decks keep it too, for the same kind of change in the last printed digit as on the schematic (K16, K17). The drift, mismatch and restorer decks keep KLU. The dead-time, injection and gate-off decks gave every figure with KLU at tt on the extracted stage, but at ss_hot KLU moved the last of ngspice's seven digits of some of their measures (K33), while every figure of their rows, printed to six digits, stayed the same. Over the pairs at tt and ss_hot the default solver took 19% more time on the dead-time deck, 27% on the injection deck and 6% on the gate-off deck, about 130 s on their 25 runs of the lock. On the tuning deck KLU leaves every delay and row figure as it was and took 24 to 55% less time, but it moves the output areas by up to 0.06% and ``extra_output_ns`` by up to 0.66 ps, against the 0.25 ns of ``line_one_pulse``. Without it the twenty tuning runs of the lock would take some 1200 s more ngspice time (K30's mean of 161.2 s a run against W3's 100.5 s). These four decks keep KLU on the extracted stage, because no figure that a row judges moved in any pair, and their comments say what moved. The rule above still holds for every other deck.

Timed runs
----------

Each bench of the stage was run once at tt on the extracted stage with ``signoff sim signoff/towl.toml BENCH --corner tt -j 1`` at commit 9bd0e74 (main's 2dba96f, which draws ``towl_stage``, merged into this branch), one bench after another, beside the KLU checks and the other users of the machine. The load average is that of ``uptime`` at the start and end of each.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Runs
     - Elapsed s a run
     - Load average
   * - W3
     - tuning (tt, -40 and 125 C, 1.62 and 1.98 V)
     - 4
     - 88.6, 83.6, 115.9, 114.0
     - 11.9 to 11.1
   * - W3
     - deadtime (Ve 2.3, 3.3 V)
     - 2
     - 25.2, 25.8
     - 11.1
   * - W3
     - inject (Ve 2.3, 3.3 V)
     - 2
     - 27.5, 24.3
     - 11.1
   * - W3
     - gateoff (Ve 3.3 V)
     - 1
     - 33.5
     - 11.1 to 11.3
   * - W3
     - mismatch (nominal, samples 1 and 2, ``--samples 2``)
     - 3
     - 14.8, 18.0, 15.1
     - 4.1 to 4.7
   * - W3
     - drift
     - 1
     - 105.8
     - 11.3 to 11.7
   * - W3
     - restorer
     - 1
     - 244.0
     - 11.7 to 6.5
   * - W3
     - armlead (Ve 2.3 V, at tt where its post refuses the lead, so ngspice's time only)
     - 1
     - 49.6
     - 6.5 to 5.6
   * - W3
     - armfall
     - 1
     - 27.5
     - 5.6 to 5.0
   * - W4
     - jitter, at the five corners
     - 0
     - fails, see below
     - 4.7 to 5.0
   * - W5
     - photon, on the extracted front end of 9bd0e74
     - 1
     - 166.9
     - 5.0 to 3.8
   * - W5
     - fe_deadtime, fe_inject (Ve 2.3, 3.3 V)
     - 4
     - 1.3 to 1.5
     - 3.8 to 3.6
   * - W2
     - column_time (``make column-time``), 250 ns
     - 1
     - 343.3
     - 12.4 to 12.6
   * - W6
     - column_time at ss_hot, ``--at stop=350n``
     - 1
     - 538.5
     - 4.9 to 6.7
   * - W7
     - column_time at ff_cold, sf_cold and fs_hot, 250 ns
     - 3
     - 420.4, 364.0 (failed, see below), 427.2
     - 8.1 to 9.9
   * - W8
     - armlead at ss_hot, Ve 2.3 V, the point of its row
     - 1
     - 65.0
     - 11.3 to 11.9

On the extracted stage the jitter bench fails at tt before any transient: ``tb/noise.py`` sizes the unit's noise sources from ``towl_delay_unit`` in ``$SIGNOFF_NETLIST``, and the extracted stage is flat, so ngspice stops with "unknown subckt" (W4). The estimate takes jitter's time from C15 on the schematic (``--allow-schematic jitter``). The other stage benches took 1.25 to 1.56 times their mean time of C15 on the extracted stage (armlead 1.95 at its ss_hot point), so jitter's 684 s may grow by some 170 to 380 s.

Column-length run
-----------------

``tb/column_time.sp`` (a study in ``signoff/study.toml``, ``make column-time``) puts eight stages in series on one bias cell at the tt code for 25 ns, with TUNE at mid range and the front ends idle and clamped, and drives one 3 ns pulse through them with a 0.1 ns step, for 250 ns unless ``--at stop=`` sets another end. It stands for the pulse bench of ``pulse_width`` (``towl_column8``), which is not written yet. W1 ran on the schematic stage of aa8c323 with the deck as committed in cc7c668, and W2, K31 and K32 on the extracted stage of 9bd0e74 with that deck and its copy without KLU. W6 and W7 ran at 05d70a5, whose deck takes the stop as a parameter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Width (ns)
     - Width ratio
     - Elapsed (s)
     - Run
   * - tt, extracted
     - 210.89
     - 4.683
     - 1.561
     - 343.3 (KLU), 1238.8 (default)
     - W2, K31
   * - ss_hot, extracted, to 350 ns
     - 287.63
     - 6.186
     - 2.062
     - 538.5
     - W6
   * - ss_hot, extracted with the 2.5 um restorer MIMs, to 350 ns, default solver
     - 284.66
     - 5.136
     - 1.712
     - 782.9 (default), KLU failed
     - CT6, CT5
   * - ff_cold, extracted
     - 153.89
     - 3.418
     - 1.139
     - 420.4
     - W7
   * - fs_hot, extracted
     - 217.91
     - 5.280
     - 1.760
     - 427.2
     - W7
   * - sf_cold, extracted, default solver
     - 234.86
     - 4.589
     - 1.530
     - 1168.7 (default), KLU failed
     - K32, W7
   * - tt, schematic
     - 163.47
     - 3.518
     - 1.173
     - 646.9 (default)
     - W1

At sf_cold the deck fails with KLU before its transient: gmin and source stepping fail on a singular matrix at ``xbias.s2``, the transient operating point stops with "timestep too small" at ``xstage1.p``, and ngspice gives up after 364 s (W7). The single-stage mismatch deck on the same extracted stage finds its operating point at sf_cold with KLU in 15.8 s (W9), so the trouble lies in eight stages on one bias cell. The same failure stopped the KLU run on the schematic stage at tt (W1). With the default solver the deck finds its operating point at sf_cold by dynamic gmin stepping and runs to the end (K32). The pulse bench will need a form whose operating point holds at every corner with KLU, or the default solver, which took 3.6 times as long at tt (K31 against W2).

At ss_hot the pulse left stage 8 6.19 ns wide in W6, 2.06 times its input, over the 2.0 of ``pulse_width``. W6 ran the restorer of 3 um MIMs. With the MIMs cut to 2.5 um a side (``doc/stage.rst``, Width restorer) the same deck at 13921cd leaves it 5.14 ns wide, 1.71 times its input, with the delay 1.0% shorter than W6's (run CT6). The other corners were not run again with the smaller MIMs. This is the study deck and not the row's bench.

CT5 ran that deck at ss_hot with ``signoff sim signoff/study.toml column_time --corner ss_hot --at stop=350n -j 1`` at 13921cd. Its operating point held after dynamic gmin stepping, and then the transient stopped at its first time point with "Timestep too small" on the input source's branch, after 42.6 s. CT6 ran CT5's run folder again with ngspice alone, with the ``.spiceinit`` that signoff wrote for CT5 and ``.options klu`` taken out of ``run.sp``, the only change, and ran to the end. So KLU now fails on the column deck at ss_hot as well as at sf_cold, and the pulse bench needs a form that holds at every corner before its time can be counted.

Estimate E1
-----------

E1 is the estimate for the lock of this branch at 9bd0e74, with the stage drawn. The stage benches are timed by W3 and W8, the front-end benches by W5, the pulse bench by the column runs W2, W6 and W7 (sf_cold takes their mean), and the benches whose cells the drawing left as they were (``line_fit``, ``line_tuning``, ``startup``, ``noise``, ``noise_bias``) by C15. ``jitter`` takes C15's schematic time. The column's idle and time-of-arrival benches are not written and are left out. The table was written by::

   python3 tb/estimate.py --name E1 --times W8=build/sim_W8_armlead \
       --times W3=build/sim_W3_tuning --times W3=build/sim_W3_deadtime --times W3=build/sim_W3_inject \
       --times W3=build/sim_W3_gateoff --times W3=build/sim_W3_mismatch --times W3=build/sim_W3_drift \
       --times W3=build/sim_W3_restorer --times W3=build/sim_W3_armlead --times W3=build/sim_W3_armfall \
       --times W2/W6/W7=build/sim_column --times W5=build/sim_W5_photon --times W5=build/sim_W5_fe_deadtime \
       --times W5=build/sim_W5_fe_inject --times C15=C15_BUILD/build/signoff/towl \
       --before 215 --fault-build 49 --stand-in pulse=column_time --leave-out idle --leave-out toa \
       --allow-schematic jitter --out doc/estimate_table.rst

where each ``build/sim_*`` folder is the ``--out`` of its run, ``build/sim_column/spec/column_time`` holds links named tt, ss_hot, ff_cold and fs_hot to the column runs, and C15_BUILD is the clean clone of C15. ``make bench-time`` repeats the runs of W3 and W5 into ``build/sim_time_BENCH``, ``make column-time`` the column run at tt, and ``make estimate RUN=NAME`` reads those folders and a finished ``signoff run`` (``build/signoff/towl``) for the other benches.

.. include:: estimate_table.rst

On this machine's eight cores the whole run takes some 42 minutes, within the 60 minutes of CI. The table adds four and three cores, which the later sections use. The lock that E1 counts holds no pulse bench yet, so a CI run of today's tree has no column runs. The clean-clone run C19 at 78171d7, whose tuning bench has the restoring run and whose restorer bench the longer slots, took 30 minutes 22 seconds on the eight cores, 24.1 minutes of it in the spec group and 4.3 in the faults (``doc/stage.rst``). Two clean-clone runs of dbe4285 were then started at once: C22 under ``taskset -c 2-7`` took 14 minutes 5 seconds on six cores, 11 minutes of it in the spec group and 2 in the faults, and C23 under ``taskset -c 0,1`` took 34 minutes 6 seconds on two cores, 27.7 minutes in the spec group and 4.6 in the faults (see Two cores below).

E1 assumes a pulse bench that runs with KLU at every corner, which the column deck does not yet do at sf_cold. E2 is E1 with the pulse bench timed on the default solver instead (``--stand-in pulse=column_time_plain`` with K31 at tt, K32 at sf_cold and their mean of 1203.8 s at the other corners). Its spec group takes 14572 s of ngspice time, and the whole run 46.3 minutes on eight cores, 70.8 on four, 90.9 on three and 135.0 on two. The spec group's end there is set by ``noise_bias`` (1247 s), which starts only after every row of the limits file has started.

Two cores
---------

Run C23, a clean-clone ``.ci/run`` of dbe4285 under ``taskset -c 0,1`` with an empty HOME, beside C22 on the other six cores for its first 14 minutes, exited 0 after 34 minutes 6 seconds with SIGNOFF OPEN and the faults 5 of 5, using 65 minutes of CPU time (3803 s user, 108 s system). Its spec group took 1663 s and its faults 275 s. So today's tree, which holds no pulse bench, ends within 60 minutes on two cores with 26 minutes to spare.

The runs of C22 and C23 took about half the time of the timed runs that E1 is built from. The four tuning runs at tt took 41.7 to 58.6 s each in C22 against W3's 100.5 s, and the twenty tuning runs 962 s in all against E1's 2011 s. W3 ran beside other users at load averages of 3 to 12 on the 8 cores, with each run's CPU time within 1% of its elapsed time; C22 and C23 ran with nothing else on the machine, at a load of about 8 while both ran. The cause of the factor was not isolated, so E1 and E2 count about twice the ngspice time that this machine took in C22 and C23, and they are not predictions of a CI run. E1's pulse bench, the largest bench that CI does not run yet, is 2162 s of E1's ngspice time; at half that rate it would add some 18 minutes of ngspice time, about 9 minutes on two cores, which would leave a run like C23 at some 43 minutes. That is a projection; the pulse bench is to be timed on two cores when it is written.

The rest of this section is E1's arithmetic as it was written before C23.

On two cores E1 takes some 103 minutes, 43 over the limit. Both cores stay busy to the end of the spec group, so its time is close to half its ngspice time (10715 s / 2 = 89.3 minutes against 89.7 scheduled). With 3.6 minutes before it and 9.6 minutes of faults after it, the whole run ends within 60 minutes only if the spec group ends within 46.8 minutes, which needs its ngspice time cut from 10715 s to some 5600 s, by about 5100 s.

The benches whose rows are all stretch rows take 4217 s of E1. Two of them serve stretch rows of the locked limits file, ``drift`` (529 s, ``tau_drift``) and ``jitter`` (684 s, ``stage_jitter``), so they stay. The other six serve only rows of ``signoff/towl.toml``: ``noise_bias`` 1247, ``restorer`` 732, ``noise`` 439, ``startup`` 384, ``armfall`` 137 and ``armlead`` 65, 3004 s in all. The benches of gating rows take 6498 s: ``pulse`` 2162, ``tuning`` 2011, ``mismatch`` 718, ``photon`` 501 (its ff_cold run, 167 s, serves stretch rows alone), ``line_tuning`` 310, ``inject`` 259, ``deadtime`` 255, ``gateoff`` 168, ``line_fit`` 86, ``fe_inject`` 15 and ``fe_deadtime`` 13. Halving every gating bench would save 3249 s, so their forms alone cannot make the cut. The proposals below have a measured basis. None of them was made, and each changes what CI runs, so each is the lead's to decide:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Proposal
     - Saves (s)
     - Spec group left (s)
   * - The six benches that serve only stretch rows of ``signoff/towl.toml`` run as a study beside CI (``signoff/study.toml``, as ``coherence`` does), with their rows, which leave the CI verdict.
     - 3004
     - 7711
   * - The pulse bench steps at 0.25 ns. On eight extracted lines this cut 315 to 203 s and moved the delay by 1.0% (a study made before the stage was drawn), 36% of 2162 s. Its width figure must first be shown to hold at that step.
     - 770
     - 6941
   * - The ff_cold photon run leaves CI with the stretch rows that it alone serves.
     - 167
     - 6774

Together they leave 6774 s, about 56.5 minutes on two cores, and a whole run of about 3.6 + 56.5 + 9.6 = 69.7 minutes, still some 10 minutes and 1200 s of ngspice time over. The rest must come from the two largest gating benches, ``pulse`` (1392 s after the step above) and ``tuning`` (2011 s), from ``jitter`` and ``drift``, whose forms were not measured here, or from more cores. E1 itself ends within 60 minutes on four cores (55.2 minutes, 4.8 to spare) and not on three (69.5). The jitter bench on the extracted stage and the column's idle and time-of-arrival benches will add to every figure here once they run.
