Design review
=============

Three passes read the plan before any design work, each hunting one kind of failure, and their ten findings (R1 to R10) changed it. A second review of the plan added six cases (S1 to S6), checked here by arithmetic and, where a built block bears on one, by simulation. A third review read the drawn front end, the bias cell and the noise benches at commit 1447296 and gave five cases (T1 to T5). Each row names the test or run that covers it. A row whose test belongs to a block that is not built yet stays open, and its item stays on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A quench current source mirrored from I0 spreads the dead time 1.94:1 (excess bias and res_xhigh_po corners) against the 1.83:1 window of 30 to 55 ns. A bare pfet used as a resistor spreads 2.02:1.
     - binding row fails
     - MQ is a switch in series with RQ in res_xhigh_po, which carries about three quarters of the recharge resistance. The total stays above 66 kOhm at the low corner so that the avalanche quenches.
     - The sizing engine asserts the worst ratio over 45 corners (1.46:1) against 55/30 before any netlist is written, with a test just past the window (``tests/sizing.rs``, ``doc/sizing.rst``). On the extracted stage the dead time runs from 33.89 to 50.48 ns at every locked corner and Ve of 2.3 and 3.3 V (run C19, ``doc/stage.rst``), and the planted ``quench_quarter`` fault fails it (run C19). signoff judges the extracted stage in the item ``dead_time/schematic``, because the bench's bias cell is still a netlist, and keeps the row open until ``towl_bias`` is drawn.
   * - R2
     - The unit delay does not follow 1/I, so TUNE at 0.7 to 1.3 of the current spanned only 1.3:1 and neighbouring codes did not overlap.
     - binding row fails
     - Unit delay modelled as t_u = a + b/I per corner. Switch devices widened and starving devices at L = 0.35 um, which gives a span of 1.54:1 at ss_hot after extraction. Eight even taps chosen on the extracted line, neighbour ratio at most 1.18 against the 1.46 that the span allows.
     - Rows ``line_span`` (at least 1.4) and ``line_fit_error`` (at most 5%) on ``line_fit``, and ``line_overlap`` (at least 0) on ``line_tuning``, at every locked corner on the extracted line. Figures in ``doc/line.rst``. The sizing engine checks the taps with the fitted t_u at every corner (``doc/sizing.rst``). The stage tuning rows are met on the extracted stage at every corner and sweep point (items ``tau_*/schematic`` of run C19, ``doc/stage.rst``), after the upper taps were moved to 30 to 58 units. They stay open until the bias cell, which the tuning bench holds, is drawn.
   * - R3
     - The locked rows imply about 125 extracted runs, more than CI can afford on 2 cores at the probe's rate.
     - CI limit broken
     - Bench forms are short before units are multiplied: one pulse per code in a transient of its own from its own operating point, each stopped once its pulse has left, tap readings for the remaining points, one thread per ngspice run.
     - The simulation budget in ``doc/architecture.rst`` (Budgets), generated from the ngspice logs of a clean-clone run, with the ``.ci/run`` times on two cores and on all cores.
   * - R4
     - Bias-line noise is common to every stage and adds linearly, so the independent-stage law understates the worst position (191 ps against 119 ps).
     - stretch row misjudged
     - Column law with an (N - j)² bias term. Bias noise under 13 ps a stage by current and device area. Worst TOA measured on the 8-stage column.
     - Both laws are coded (``towl toa``, ``tests/toa.rs``). trnoise sources sized from .noise agree with .noise on a unit at every corner and on the present bias cell at tt (``doc/noise.rst``). At tt the first bias cell gave 2.2 ps of stage jitter from the bias lines, but the present cell, whose core was cut to 8 um² pfets for mismatch and start-up, gives 68.2 ps (run C5), over the 13 ps budget, and the column law then gives 553 ps at the worst position of 8 stages. The bias cell's noise is open, the other corners need jitter runs with a tighter time step, a chain of two stages did not show whether the bias part adds linearly, and the worst TOA on the 8-stage column is open.
   * - R5
     - With ARM low the clamp holds the cathode at 0 V while MQ still conducts, about 74 uA for 8 stages against the 20 uA idle row.
     - stretch row fails
     - VQ goes to VHV while ARM is low, so MQ is off while clamped.
     - ``towl_bias`` drives VQ from an up-shifter on VHV, at VHV while ARM is low and at VSS while it is high, and every stage bench takes VQ from it. The bias cell draws the same current with ARM low and high (stretch row ``bias_idle``, ``doc/bias.rst``). The column idle bench comes with the tiler and stays on ``signoff/pending``.
   * - R6
     - Re-arming from a clamped cathode takes up to 1.48 dead times, so with ARM one dead time ahead the cathode is below the sensing threshold when GATE rises.
     - hits lost
     - ARM rises at least 1.5 dead times before GATE and falls only after GATE falls.
     - Stretch row ``arm_lead_detected`` on the extracted stage (``tb/stage_armlead.sp``): with ARM 70 ns ahead of GATE after a clamp, at ss_hot and Ve = 2.3 V, the cathode is back at 3.17 V when GATE rises and the photon at GATE + 1 ns is detected (run C19, ``doc/stage.rst``). The stage's dead time there is 49.68 ns, so the lead is 1.41 dead times, less than the 1.5 that the frame rule asks.
   * - R7
     - A SPAD that fired just before GATE injected a pulse near TOA 0, and a photon late in the window gave a runt.
     - false and lost events
     - Pulse former T = GATE and SL and H1(GATE and not SL). P comes from a one-shot set by T, because the photon sweep showed that H2 after T let a photon near GATE's falling edge leave a short pulse.
     - Stretch row ``photon_bad_cases`` (``tb/frontend_photon.sp`` from ``tb/gen_photon.py``): photon times in 0.25 ns steps across both GATE edges at tt, ss_hot and ff_cold, judged at P, first on the schematic and now on the extracted front end, with no bad case at the three corners (run PH4, ``doc/frontend.rst``). The sweep now keeps the 0.25 ns steps from 2 ns before to 1 ns after each edge, where every change of outcome lies, and 1 ns steps from 6 to 3 ns before it, 34 photon times, with the same outcome at every time that both forms simulate (run P11). On the extracted stage no avalanche with GATE low leaves a pulse at any corner (run C19), and the planted ``gate_tied_on`` fault, drawn in netlist and layout alike, fails ``gate_off_pulses/schematic``, the item in which signoff judges the extracted stage until the bias cell is drawn. Figures and the runs that led to the one-shot in ``doc/stage.rst``.
   * - R8
     - Width errors of the units add up over the stages and merge neighbouring pulses at 16 stages.
     - hits lost
     - A latchless width restorer at the end of every stage, and τg + w_line + 2 ns at most τd.
     - A 3 ns pulse leaves the line 0.93 to 1.43 times as wide at the nominal current, and a 3.5 ns pulse passes the slowest setting at every corner (rows ``line_pulse`` and ``line_slow_pulse``, ``doc/line.rst``). A 3 ns pulse is lost at the slowest setting at three corners (stretch row ``line_weak_pulse``). On the extracted stage inputs of 3 and 6 ns leave the restorer at w_line within 0.8% at tt, ss_hot and ff_cold, a 2 ns input leaves 15% short at tt and dies in the line at ss_hot, and no input gives more than one pulse (stretch rows ``restorer_width`` and ``restorer_one_pulse``, run RX7 of ``doc/stage.rst``). The restorer's MIMs were cut from 3 to 2.5 um a side after extraction, so that w_line stays under twice a 3 ns input with the bias cell's current at ss_hot. A 1.2 ns input dies in the line (stretch row ``restorer_narrow_width``, a listed miss, see S3). The window rule now reads τg ≤ τd - w_inj,max - max(w_crit, t_rec) (T5). The two-pulse column bench is open, and see S1.
   * - R9
     - ARM falling while GATE is high clamps the cathode, which reads as an avalanche.
     - false events
     - The clamp is driven by NOR(ARM, GATE).
     - Stretch row ``arm_fall_pulses`` on the extracted stage (``tb/stage_armfall.sp``): no pulse at any corner, and node X moves by at most 0.52% of VDD, against less than 0.001% on the schematic (run C19, ``doc/stage.rst``).
   * - R10
     - Every HV PMOS ring was tied to VHV, but the level-shifter pfet has its well on VDD.
     - layout contradiction
     - Each n+ ring is tied to its own well's supply.
     - ``checks/guard_rings.py`` (``doc/guard_rings.rst``) requires every thick-oxide device inside a closed, contacted ring of the right tap on the right net, with pytest cases that must fail (a gap, no contacts, LP's ring on VHV, an NMOS in an n+ ring, an unringed device in either order, a missing or garbled GDS). On the drawn ``towl_frontend`` it finds LP in its n+ ring on VDD and MQ and SP in theirs on VHV, and passes (``make guard-rings``). The front end is clean in lvs, so each well is on the net its ring is tied to, and the planted ``guard_ring_removed`` fault fails the check (``doc/frontend.rst``).

Cases of the second review
--------------------------

Each case below holds for the plan. S5 bears on the line, and S1 and S3 on the stage, which is drawn and runs extracted. The others are written into the description of the part they govern in ``doc/architecture.rst``, and the matching rows of ``signoff/pending`` name them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Case
     - Rule
     - Status
   * - S1
     - At τd = 25 ns and τg = 19.5 ns a pulse injected in stage 1 (4 ns wide) and the pulse from stage 0 enter stage 1's line 5.5 ns apart. The stretch by s = 2.5 ns merges them and the trim keeps only the first, so stage 0 reads as not fired. At spacings of 6.5 to 10 ns the second leading edge leaves up to 3.5 ns late.
     - The restorer passes two pulses 5.5 ns apart with both leading edges intact. The window rule follows from the widest input pulse and the restorer's recovery.
     - Missed, a listed miss of the stretch row ``restorer_pair_ps`` (``doc/stage.rst``, Width restorer). On the extracted stage (run RX7) the 1.5 ns gap between the pulses closes in the line, ahead of the restorer, at tt, ss_hot and ff_cold, and at tt the fastest setting near 25 ns (code 5 at the high current) still closes 1.75 ns (run RX3), so no restorer, tap or TUNE change meets the case. The injected pulse of the drawn stage is 3.98 to 6.86 ns wide (run RI2), so at ss_hot the pulses overlap at X at 5.5 ns spacing. The pulses of a pair also move each other by up to about 100 ps through the bench bias lines at any gap. The restorer recovers once its hold has recharged, 4.93 to 5.56 ns after the previous leading edge at tt, and the closed-form estimate of ``tb/recovery.py`` gives 5.10 ns. The window rule τg ≤ τd - w_inj,max - max(w_crit, t_rec) is written into ``doc/architecture.rst`` (Frame timing) from these figures.
   * - S2
     - A 3% drift of τd, within the drift row, moves stage 0's pulse of an 8-stage column by 6 ns into the slot of stage 1, where it decodes as a valid time in the wrong pixel.
     - LINE_IN carries a calibration pulse between frames and the decoder uses the measured τd. τd may move by the slot guard time divided by N before recalibration.
     - Not built yet. Listed under ``unbuilt:view:verilog``.
   * - S3
     - A pulse shorter than s leaves the stretch in two pieces, so a 1.5 ns pulse becomes two short pulses.
     - The stretch is a falling-edge hold, and exactly one pulse leaves at the longest code and at both TUNE ends.
     - The restorer trims first and holds the falling edge second. On the extracted stage with the bench bias (run RX7) exactly one pulse leaves at code 7 at both current ends at tt, ss_hot and ff_cold (stretch rows ``restorer_slow_pulses`` and ``restorer_fast_pulses``), and no slot gives more than one pulse (``restorer_one_pulse``). With the bias cell's current at ss_hot the bench's 3.5 ns input at code 7 and the low current dies in the line (run RX8). A 1.5 ns input dies in the line before it reaches the restorer at all three corners, so none leaves, a listed miss of ``restorer_narrow_pulses``. On the schematic it leaves as one 2.6 ns pulse at ff_cold. In the column only w_inj and w_line enter a line, both wider than its critical width (``doc/stage.rst``).
   * - S4
     - Nothing stops GATE from rising again while pulses of the last frame are in the line, so frames mix.
     - GATE rises again only after N τd + τg + t_inj + t_buf + w_line and the restorer's recovery, at the actual τd, with a two-frame test at that period.
     - Not built yet. Listed under ``unbuilt:cell:towl_column8``.
   * - S5
     - A tuning bench that reads every delay at the tap nodes passes even when a DSEL code selects the wrong tap.
     - Each corner steps DSEL through all eight codes, one pulse per code, measured from input to output. Tap readings serve only the other sweep points.
     - Fixed for the line. ``line_tuning`` steps every code at nominal current and fails when a code lands nearer another tap than its own (``tb/linepost.py``, tested in ``tests/test_linepost.py``), and the planted ``mux_code_swapped`` fault fails that row. The stage tuning bench keeps the same form. Both benches now run each code in a transient of its own, and the planted fault still fails the row (run F10, ``doc/line.rst``).
   * - S6
     - With a 40.6 ns dead time the cathode is back above 2.2 V 18 ns after a photon at Ve = 2.8 V, so a SPAD can fire twice in one window and put two pulses in one slot.
     - The decoder keeps the first pulse of each slot, with a decode test of two photons in one stage within one window.
     - Not built yet. Listed under ``unbuilt:view:verilog``.

Cases of the third review
-------------------------

The review worked each case from the project's own figures. Its arithmetic was checked against the runs named below before the case was taken up. T3 and T4 bear on the front end, which the stage is drawn from, and are fixed on the extracted front end. T5 belongs to the drawn stage, and T1 and T2 to the drawn bias cell and its noise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - RF2/CF2 and RF7/CF7 (1 MOhm and about 140 fF, a pole near 1.1 MHz) filter only the core's gate lines. The copies, the TUNE pair, REF and the 42 devices of the diode stacks add their noise after the filter, straight onto VBN and VBP, so a larger CF cannot help. The bias lines give 68.2 ps of stage jitter at tt against the 40 ps row (run C5, ``doc/noise.rst``), and the column law then gives 553 ps at the worst position of 8 stages.
     - binding row fails
     - Filter after the diodes: a series res_xhigh_po on each line into the column's own gate capacitance (the starving devices of 8 stages hold about 500 um² of gate on VBN and 1000 um² on VBP), with switches that bypass the resistor at power-up and at every TUNE or DSEL change. A bias line of high impedance recovers slowly from the units' switching, so the delay's dependence on the pulses ahead of it must be measured with several pulses in flight.
     - Open. Issue 16 draws the bias cell with the filter and measures the jitter, the start-up and the pulse-rate dependence (``unbuilt:cell:towl_bias``, ``unbuilt:stretch:stage_jitter``).
   * - T2
     - The noise method cannot support its figures yet. The quiet and noisy runs step on different grids (at most 200 against 500 ps, breakpoints only in the noisy run), so their numerical errors do not cancel pulse by pulse. The coherence study gave 18.7 ps through one stage and 4.0 ps through two (run C1), which a shared source cannot do, and the ff_cold hand check missed by 550%. trnoise does not repeat in ngspice 45, even with a fixed seed, so one commit gave 38 to 83 ps of stage jitter over three runs (N12, N16 and N17). Only the unit edge has a hand check.
     - figure untrusted
     - The run-to-run spread of every trnoise figure measured and made small by the pulse count, quiet and noisy runs on one grid with the same breakpoints, a small-signal figure for the bias part (the delay's sensitivity to the diode current from two operating points, times the .noise of that current with the column's load on the lines) as its hand check, and runs at 10 and 20 times the source amplitude that show the expected scaling.
     - Open. Issue 16. The unit noise rows are stretch rows until then (``doc/noise.rst``), and no gating row hangs on a trnoise draw.
   * - T3
     - S rises by 3.3 V in about 0.2 ns and coupled through LP's and LN's overlap capacitance onto SLB, the gate of the thin inverter that gives SL. After extraction SLB reached 2.37 V at fs_hot and Ve = 3.3 V, 0.39 V past VDD, for some 60 ps on every avalanche (run F1). The voltage check judged one figure over any two terminals, so the 2.45 V of the photon sweep, a drain-to-source voltage across an off device in MG's stack, read as an oxide stress.
     - reliability
     - The thin inverter's input is SLG, which LN pulls down through LG, a thick-oxide nfet with its gate on VDD, so the overshoot stays on LN's drain. LP drives SLG at the least width, and a thin keeper on SL holds SLG at VDD while S rises (``doc/architecture.rst``, Front end). The voltage check judges the gate oxide and the diffusions of every thin device as two figures.
     - ``tb/voltages.py`` with its tests, and the rows ``frontend_thin_v_*``, ``frontend_thin_vds_v_*``, ``photon_thin_v`` and ``photon_thin_vds_v`` on the extracted front end (``doc/frontend.rst``, Device voltages). SLG passes VDD by at most 102 mV, and in run G5 every thin gate stays within 1.98 V in the dead-time and injection benches at tt, ss_hot and sf_cold (1.949, 1.755 and 1.835 V at worst, on PQ) and in the photon sweep at tt and ss_hot (1.960 and 1.756 V), where those rows gate CI. At ff_cold and fs_hot, where VDD is the 1.98 V limit itself, ordinary logic nodes pass their rails by up to 0.13 V on fast edges, so those points stay listed misses (2.113 and 2.081 V, stretch rows ``*_top``). The photon sweep, now run to 70 ns, shows a floating node of MG's stack below ground after a photon late in the window, 2.216 V across an off device at tt (run PH70), a listed miss of the stretch row ``photon_thin_vds_v``.
   * - T4
     - The sizing counted Cj, the sensing gates, the clamp drain and half of RQ on K, with no allowance for the K wire to the SPAD. The extracted worst dead time was 53.23 ns (ss_hot, Ve = 3.3 V, run F1) against 55 ns. At 0.31 ns per fF about 6 fF more on K fails the row, and the extracted range (35.71 to 53.23 ns) is centred at 43.6 ns, not at the 40.6 ns that the sizing aims at.
     - binding row at risk
     - An allowance for the K connection in the sizing, with the front end's own extracted K and KQ wiring counted, and the resistance re-centred. The least resistance stays above 66 kOhm and the quarter-width MQ still fails the row. The allowance is the largest K load the column accepts and goes into the datasheet.
     - The sizing engine counts 25 fF for the K connection (``k_load_ff``) and the extracted wiring, 8.64 fF on K and 5.45 fF on KQ (run G4), and refuses an allowance past the largest K load that keeps every corner in the window, 48.2 fF by its figures (``tests/sizing.rs``, ``doc/sizing.rst``). Every bench SPAD carries the 25 fF. On the extracted front end the dead time runs from 33.89 to 50.48 ns over every locked corner and both Ve (run G5), 3.89 and 4.52 ns inside the window, and the least resistance is 75.1 kOhm. ``quench_quarter`` still fails ``dead_time/schematic`` (G5).
   * - T5
     - At τd = 25 ns and τg = 19.5 ns the gap at stage 1's node X between its own P pulse and stage 0's pulse is τd - τg - w_inj, which is -0.81 ns at ss_hot with the extracted w_inj of 6.31 ns (run F1). The NOR at X merges the two pulses and stage 0 reads as not fired.
     - hits lost
     - w_inj sized on the extracted cell, and the window rule τg ≤ τd - w_inj,max - max(w_crit, t_rec), with w_crit the line's critical width at the setting in use, written into ``doc/architecture.rst`` (Frame timing) from the extracted stage.
     - The rule is in ``doc/architecture.rst`` (Frame timing) with its figures at code 4 and mid TUNE on the extracted stage: w_inj from the injection bench (run RI2) and max(w_crit, t_rec) as one figure, the least gap after a 4 ns pulse from which every wider gap leaves a second edge no more than 50 ps early (runs RX7 and RX8 of ``doc/stage.rst``). The pair at that gap is in the restorer bench's gap sweep. The two-pulse column test at the τg of the rule and the figures at other settings wait for the column (``unbuilt:cell:towl_column8``).
