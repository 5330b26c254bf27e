Line element
============

The line element of a stage is ``towl_line``: a chain of 59 current-starved units (``towl_delay_unit``) with eight taps, a small inverter at every tap, a three-level transmission-gate mux under DSEL[2:0] and one output inverter. Its design and device sizes are given in ``doc/architecture.rst``. This page reports what the line does after layout extraction, at the five locked corners, with the bench bias made from ideal current sources into diode devices sized like the starving devices. The nominal bench current is 49 uA, and TUNE spans 0.7 to 1.3 of it.

Every figure below comes from run N2 on the extracted cells (``parasitics = "c"``), with the taps at 22 to 58 units, unless the text names another run. Run F6, with the taps at 22 to 54 units, gave the same unit figures to the digits printed. The runs are listed at the end. The figures are printed by ``tb/linepost.py`` from the benches ``tb/line_fit.sp`` and ``tb/line_tuning.sp``, and the rows that judge them are the line rows of ``signoff/towl.toml``.

Unit delay
----------

``line_fit`` drives a chain of 16 units with the current at 0.7, 1.0 and 1.3 of nominal in one transient and reads t_u over the middle eight units, averaged over both edges. The fit is t_u = a + b/I with I in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_u at 0.7 I (ns)
     - t_u at 1.0 I (ns)
     - t_u at 1.3 I (ns)
     - span
     - a (ns)
     - b (ns uA)
     - fit error (%)
   * - tt
     - 0.771
     - 0.573
     - 0.469
     - 1.646
     - 0.115
     - 22.51
     - 0.13
   * - ss_hot
     - 0.872
     - 0.670
     - 0.565
     - 1.542
     - 0.207
     - 22.79
     - 0.24
   * - ff_cold
     - 0.685
     - 0.496
     - 0.396
     - 1.730
     - 0.058
     - 21.51
     - 0.12
   * - sf_cold
     - 0.850
     - 0.635
     - 0.528
     - 1.610
     - 0.149
     - 24.00
     - 0.51
   * - fs_hot
     - 0.795
     - 0.572
     - 0.459
     - 1.732
     - 0.065
     - 25.01
     - 0.46

The span of t_u over the TUNE range is 1.54 at ss_hot and 1.62 V, above the 1.4 that the tuning rows need (row ``line_span``), and the fit error stays under 0.6% (row ``line_fit_error``, at most 5%). The fixed part a is largest at ss_hot.

Layout adds about 15% to the unit delay. The schematic chain gives t_u = 0.50 ns at tt and nominal current (run S5), against 0.573 ns extracted. The extracted unit carries the diffusion areas of its devices and about 3.5 fF of wiring on IN and OUT, which the schematic netlist does not.

Taps
----

The first taps (28 to 66 units) were chosen on the schematic. The extracted line was slower, and its mux and buffer cost 1.05 ns at tt against 0.37 ns on the schematic (run S5), so its fast end at tt came out at 14.45 ns (run F4). The taps were chosen again from the extracted figures of F4, leaving about 1.1 ns at tt for node X and the restorer: 11.9 ns or less at the fast end and 44.4 ns or more at the slow end, so that the stage reaches 13 and 45.5 ns at tt. Those two bounds cover the corner spread of τd of -34% to +44%. The stage rows then ran on the schematic stage, which is some 15% faster, and its slow end fell to 29.0 ns at ff_cold, 125 C and 1.62 V against the 30 ns of ``tau_slowest`` (``doc/stage.rst``). The upper taps were moved to 30 to 58 units, and the chain grew to 59 units.

.. list-table::
   :header-rows: 1

   * - DSEL[2:0]
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Units to tap
     - 22
     - 26
     - 30
     - 34
     - 40
     - 46
     - 52
     - 58

The largest neighbour ratio is 1.18 (22 to 26). The plan started from 1.15, but the binding rule is that neighbouring ratios stay below the worst-corner span less 5%, which is 1.46, and at small counts even taps cannot keep to 1.15 while spanning 22 to 58 units.

``line_tuning`` runs eleven transients, each from its own operating point, in a control block that towl writes from the taps (``towl_line_tuning.spice``). The first holds code 7 at the low current and the last code 0 at the high current, each with a 3.5 ns pulse (w_line), and the taps are read in both. Between them a 3 ns pulse runs at the slowest setting, and DSEL steps from code 7 down to code 0 at the nominal current with 3 ns pulses, so each code is measured from IN to OUT and its mux delay is known. The taps at the nominal current are read at code 7. The delay of code k at either end of the current is the tap reading plus the mux delay of code k. Between runs the control block sets the bench currents, DSEL and the input pulse with alter. The first run stops at 85 ns, and every later run stops 3 ns after its pulse can have left, by a bound from an earlier run: the slowest setting bounds the weak pulse and code 7, and code 7's tap readings bound the other codes and the high current. The script counts the codes that land nearer another tap than their own, compares the tap estimate of either end with the direct reading at OUT, and compares the area under OUT in each run with the width of its first pulse, so that a second pulse or a runt shows. It fails outright when a pulse is still in the line or the chain as its run stops, because that run then proves nothing.

The same figures came from eleven slots of 110 ns in one transient up to commit 1447296. Against that form (reference run R0 at 1447296) the run form (run L4) moved the fastest and slowest delays and the least overlap by 5 ps at most and the method error by 0.008 points at the five corners, because the ideal bench currents settle at once. The table below comes from run L4.

.. list-table::
   :header-rows: 1

   * - Corner
     - fastest (ns)
     - fastest at OUT (ns)
     - slowest (ns)
     - slowest at OUT (ns)
     - least overlap (ns)
     - mux delay (ns)
   * - tt
     - 11.60
     - 11.54
     - 48.35
     - 48.43
     - 4.76
     - 1.03
   * - ss_hot
     - 14.23
     - 14.16
     - 54.81
     - 54.93
     - 4.45
     - 1.64
   * - ff_cold
     - 9.73
     - 9.69
     - 43.18
     - 43.22
     - 4.84
     - 0.70
   * - sf_cold
     - 12.93
     - 12.89
     - 53.18
     - 53.25
     - 5.07
     - 1.09
   * - fs_hot
     - 11.38
     - 11.31
     - 50.00
     - 50.11
     - 5.45
     - 1.07

Every pair of neighbouring codes overlaps at every corner, by 4.45 ns at least (row ``line_overlap``). Every code reaches its own tap at every corner (row ``line_mux_decode``). The tap estimates agree with the direct readings at OUT within 0.62% (row ``line_method``, at most 2%), and the output area of each slot lies within 0.16 ns of its first pulse (row ``line_one_pulse``, within 0.25 ns). The bench current is ideal, so the spread of the bias cell's resistors is not in these figures. The stage rows add node X, the restorer and that spread.

Pulse width
-----------

A 3 ns pulse at the nominal current leaves the line 0.93 to 1.43 times as wide, over all codes and corners (row ``line_pulse``, at least 0.84). The code nearest 25 ns is the one the column's pulse row uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - code nearest 25 ns
     - delay (ns)
     - width out of 3 ns (ns)
     - w_line at the slowest setting, ratio
     - 3 ns at the slowest setting, ratio
   * - tt
     - 4
     - 25.14
     - 3.42
     - 1.08
     - 0.88
   * - ss_hot
     - 3
     - 25.32
     - 3.35
     - 0.96
     - lost
   * - ff_cold
     - 5
     - 25.12
     - 3.30
     - 1.10
     - 1.08
   * - sf_cold
     - 3
     - 23.72
     - 4.15
     - 1.31
     - lost
   * - fs_hot
     - 4
     - 25.14
     - 3.01
     - 0.85
     - lost

The width drifts most at the skewed corners, sf_cold and fs_hot. The stage's restorer takes the width back to w_line, so the drift does not add up over stages.

At the slowest setting (code 7 at the low current) the unit delay is 0.77 to 0.87 ns, and a pulse narrower than a critical width shrinks from unit to unit until it dies. That width lies between 3.0 and 3.5 ns at ss_hot, sf_cold and fs_hot, where the 3 ns pulse is lost. A pulse of w_line (3.5 ns) passes at every corner and leaves at least 0.85 of its width (row ``line_slow_pulse``, at least 0.6). The stage must therefore keep w_inj and w_line at 3.5 ns or more, and its mismatch runs must show that w_line still passes at the slowest setting. The 3 ns pulse at the slowest setting stays in the bench as the stretch row ``line_weak_pulse``, a listed miss at three corners.

Simulation cost
---------------

The benches were timed to plan the CI budget (design review R3).

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Wall time of one ngspice run
   * - ``line_fit``, one corner, extracted (F6)
     - 150 ns, 16 units and the bench bias
     - 24 to 28 s
   * - ``line_tuning``, one corner, extracted (F6)
     - 1.21 us, the 55-unit line
     - 139 to 156 s
   * - One tuning setting, one pulse through the extracted line (T1)
     - 100 ns
     - 17.6 s
   * - Eight extracted lines in series, one pulse (T1)
     - 250 ns
     - 687 s

F6 ran its ten simulations five at a time on 8 cores. T1 ran alone on a quiet machine.

The eight lines in series cost 39 times one line for 2.5 times the simulated time, because the matrix grows with the column. Mapped onto the run count of the lock, with a stage run of one setting taken as twice the single-setting line run (35 s, for the front end and the longer dead-time transient), a tuning run as ``line_tuning`` (150 s) and a column run as the eight lines in series (687 s):

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Form
     - CPU time (s)
   * - tuning
     - 20
     - tuning
     - 3000
   * - pulse
     - 5
     - column
     - 3435
   * - dead time, injection, gate off, mismatch
     - 65
     - one setting
     - 2275
   * - stretch rows
     - 20
     - 5 column, 15 one setting
     - 3960
   * - fault reruns
     - 15
     - 1 column, 14 one setting
     - 1177
   * - total
     - 125
     -
     - 13847

That is 231 CPU minutes, or about 115 minutes on 2 cores and 29 minutes on 8 with every core busy, against 40 minutes on 2 cores. The column runs are 55% of it. The bench forms will therefore be cut before the stage and the column are drawn:

* The column's transient-noise run, which checks the uncertainty law, runs at tt only, as the specification asks. The law at the other corners is fed from stage figures. This removes four column runs.
* The pulse row and the two-pulse test share one column transient per corner.
* The mismatch samples run one pulse at the 25 ns code, about 60 ns of stage, not a tuning transient.
* Column runs use a 0.25 ns print step, which took 1.8 times less time than 0.1 ns on the schematic line at tt and moved delays by up to 0.3 ns (run S1), well inside the 0.5 to 2.0 of the pulse row. The tuning benches keep 0.1 ns.
* ``.options klu`` gave the same delay in 17% less time on the single-setting run (run T2) and will be taken up where it holds. The line tuning deck now runs with it. At tt every figure it prints stayed the same to the printed digit except the slow slot's output area, an intermediate of the one-pulse check, which moved by 0.015%, and the run took 79 s against 125 s (run K5). The clean-clone CI run C6 of ``doc/frontend.rst`` gave every judged line figure of the clean-clone run C5 (``doc/noise.rst``), which ran without the option, again at all five corners.

With the first three cuts the estimate falls to about 173 CPU minutes, still above 40 minutes on 2 cores, so the column's own cost must be measured again once the stage exists, before the tiler multiplies it. The CI of that time, with the two line benches at five corners and the planted mux fault, took 6 minutes 45 seconds on 8 cores (31 minutes 42 seconds of CPU) in run F6. With the stage benches on the schematic it took 24 minutes 4 seconds (108 minutes of CPU) in run C1 of ``doc/stage.rst``.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Taps
   * - F4
     - ``signoff run signoff/towl.toml``
     - 50d4e17, run just before its mux refactor, which leaves netlist and layout unchanged
     - 28 to 66, 67 units
   * - F6
     - ``bash .ci/run`` on a clean clone, which runs ``signoff run signoff/towl.toml``
     - c8db698
     - 22 to 54, 55 units
   * - N2
     - ``signoff run signoff/towl.toml -v``
     - 1085bd7
     - 22 to 58, 59 units
   * - S1
     - ``signoff sim signoff/towl.toml line_tuning --corner tt --schematic``, once with ``.tran 0.1n`` and once with ``.tran 0.25n``
     - the ten-slot bench of the tree that became 126cec2, before its bias settling time was added
     - 24 to 60, 61 units, with the first placeholder sizes
   * - S5
     - ``signoff sim signoff/towl.toml line_fit --corner tt --schematic``, and the same for ``line_tuning``
     - ed99735
     - 22 to 54, 55 units
   * - T1
     - ``make timing`` (``tb/timing.sh``)
     - 8913165
     - 22 to 54, 55 units
   * - T2
     - the single-setting deck of T1 with ``.options klu``, against the same deck without it, run one after the other
     - 8913165
     - 22 to 54, 55 units
   * - K5
     - ``signoff sim signoff/towl.toml line_tuning --corner tt`` with and without ``.options klu``, run side by side on the extracted line
     - db53635 and its tree with the option added
     - 22 to 54, 55 units
   * - R0
     - ``signoff run signoff/towl.toml``, the reference run of the slot forms, on cores 0 to 5 of a machine shared with other runs
     - 1447296
     - 22 to 58, 59 units
   * - L4
     - ``signoff sim signoff/towl.toml line_tuning``, the tuning form with a transient for each setting
     - 69d3180
     - 22 to 58, 59 units
   * - F10
     - L4 at tt and ss_hot on a copy with ``tests/faults/mux_code_swapped.patch`` applied, built with ``towl build``
     - 69d3180 with the patch
     - 22 to 58, 59 units

Solver
------

ngspice's KLU solver (``.options klu``) was tried on every short deck of the line, the stage and the front end. Each deck ran with and without it at the same corner and point, both at once in one ``signoff sim`` with ``-j 2`` on the tree of 1447296. A configuration in build/ included ``signoff/towl.toml`` and added a copy of each deck with the option as a bench of its own, with the same post script. The copy of the mismatch deck had a row with samples of its own, so that sample N drew the same seed in both benches. The stage decks ran on the schematic, ``line_fit`` on the extracted unit and the front-end decks on the extracted front end. Every log of a KLU copy names KLU as its linear solver and every log of a plain deck names SPARSE 1.3.

A deck takes the option only where every figure that ngspice and the post script print stayed the same to the printed digit, the trig, targ and at times of the measures included. The default-solver runs also gave exactly the figures of the reference run of 1447296 wherever that run had reached the same bench and point, which held for ``line_fit`` and the dead-time, injection, gate-off and drift decks of the stage at every corner run here, and for the first three mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner and point
     - Figures a run
     - Equal
     - Default (s)
     - KLU (s)
     - Run
   * - ``line_fit.sp``
     - tt
     - 16
     - yes
     - 10.4
     - 9.9
     - K10
   * - ``line_fit.sp``
     - ss_hot
     - 16
     - yes
     - 10.7
     - 9.8
     - K10
   * - ``stage_deadtime.sp``
     - tt, Ve 2.3 and 3.3 V
     - 5
     - yes
     - 14.2, 17.2
     - 12.0, 14.3
     - K11
   * - ``stage_deadtime.sp``
     - ss_hot, Ve 2.3 and 3.3 V
     - 5
     - yes
     - 15.4, 14.3
     - 13.6, 12.7
     - K11
   * - ``stage_inject.sp``
     - tt, Ve 2.3 and 3.3 V
     - 5
     - yes
     - 11.5, 18.6
     - 9.0, 14.7
     - K12
   * - ``stage_inject.sp``
     - ss_hot, Ve 2.3 and 3.3 V
     - 5
     - yes
     - 16.1, 13.7
     - 14.8, 11.0
     - K12
   * - ``stage_gateoff.sp``
     - tt, Ve 3.3 V
     - 11
     - yes
     - 16.4
     - 12.1
     - K13
   * - ``stage_gateoff.sp``
     - ff_cold, Ve 3.3 V
     - 11
     - yes
     - 14.3
     - 12.1
     - K13
   * - ``stage_mismatch.sp``
     - tt, nominal and samples 1 to 3
     - 8
     - yes
     - 11.2, 11.6, 11.8, 14.4
     - 8.5, 9.9, 10.2, 9.6
     - K14
   * - ``stage_mismatch.sp``
     - ss_hot, nominal and samples 1 and 2
     - 8
     - yes
     - 11.4, 12.5, 12.0
     - 9.0, 10.1, 10.1
     - K14
   * - ``stage_drift.sp``
     - tt
     - 9
     - yes
     - 88.5
     - 74.6
     - K15
   * - ``stage_drift.sp``
     - ff_cold
     - 9
     - yes
     - 98.0
     - 90.3
     - K15
   * - ``stage_armlead.sp``
     - tt, Ve 2.3 V
     - 9, ngspice's only
     - no, dead_s 4.083154e-08 against 4.083162e-08 s and cathode_at_gate
     - 30.3
     - 53.9
     - K16
   * - ``stage_armlead.sp``
     - ss_hot, Ve 2.3 V
     - 16
     - no, dead_ns 49.0141 against 49.0142, aval_to_x_ns 0.685287 against 0.685291, clamp_v, cathode_at_gate and lead_dead_times
     - 28.3
     - 57.5
     - K16
   * - ``stage_armfall.sp``
     - tt
     - 15
     - no, cathode_end 2.287644e-08 against 2.287639e-08 V
     - 15.3
     - 12.6
     - K17
   * - ``stage_armfall.sp``
     - ff_cold
     - 15
     - no, cathode_end 1.164213e-08 against 1.164207e-08 V
     - 16.0
     - 14.6
     - K17
   * - ``frontend_deadtime.sp``
     - tt, Ve 2.3 and 3.3 V
     - 8
     - yes
     - 2.1, 3.3
     - 3.4, 1.7
     - K18
   * - ``frontend_deadtime.sp``
     - ss_hot, Ve 2.3 and 3.3 V
     - 8
     - yes
     - 3.2, 3.2
     - 2.9, 3.0
     - K18
   * - ``frontend_inject.sp``
     - tt, Ve 2.3 and 3.3 V
     - 8
     - yes
     - 2.2, 3.3
     - 2.8, 2.2
     - K19
   * - ``frontend_inject.sp``
     - ff_cold, Ve 2.3 and 3.3 V
     - 8
     - yes
     - 2.8, 2.3
     - 1.8, 2.2
     - K19

The times are ngspice's "Total elapsed time" of one run. The machine was shared with other runs at a load average of 15 to 19 on its 8 cores, so a time compares the two solvers of its own row and little else. The drift and front-end decks end their control block before ngspice prints that line, and their times run from the writing of the deck to the last line of its log. At tt the post script of the ARM-lead deck refuses the run, with and without KLU, because the lead of 73 ns is 1.788 dead times there, so only ngspice's figures were compared.

The eight decks that agreed at tt and the first extreme corner gave the same figures at the other three corners too (run K20, the same method at ff_cold or ss_hot, sf_cold and fs_hot, at every Ve point of the rows). They now run with ``.options klu``. Over every pair of K10 to K20, KLU took 18% less time on the dead-time and injection decks of the stage, 24% less on the mismatch deck, 12 to 13% less on the gate-off and drift decks and 1% less on ``line_fit``, and the front-end runs of 2 to 3 s are too short to tell. The ARM-lead and ARM-fall decks keep the default solver. KLU moved figures of both in the last digits that ngspice prints, and it took twice as long on the ARM-lead deck.

The two planted faults that these decks must catch are still caught with KLU. Each was patched into a copy of the tree, built, and run with the KLU decks at all five corners through ``signoff sim``. With MQ at a quarter of its width (``quench_quarter``) the dead time lies between 55.0 and 102.7 ns, outside the row at 9 of the 10 points (run K21). With the GATE input tied to VDD (``gate_tied_on``) one pulse leaves the stage and the swing is 102 to 112% of VDD at every corner (run K22).

The same check on the extracted stage decks, the start-up deck and the noisy runs of ``tb/noise.py`` is in ``doc/budget.rst`` (Solver).
