Stage
=====

``towl_stage`` is one stage of the column: the front end ``towl_frontend``, node X, the line driver, ``towl_line`` and the width restorer. Towl writes the netlist from ``config/default.toml`` and the sizing engine (``doc/sizing.rst``) and draws the layout from the same device lines (Layout, below). Every stage bench runs on the extracted stage. The benches of the locked rows also hold the bias cell, which is still a netlist, so signoff keeps those rows open and judges the extracted stage in their ``ROW/schematic`` items until ``towl_bias`` is drawn. The figures taken before the stage was drawn are kept under Figures on the schematic, and the extracted ones are under Figures after extraction.

The benches of the locked rows (tuning, dead time, injection, gate off, mismatch) and the drift bench take VBN, VBP and VQ from the bias cell ``towl_bias`` (``doc/bias.rst``) with TUNE at VDD / 2 unless they step it. The project benches of the design review (photon, ARM lead, ARM fall, restorer) still bias the stage from ideal currents into diode devices sized like the starving devices (``towl_bench_bias``) and drive VQ from an ideal source. The SPAD on K is the bench model of ``tb/spad.spice`` (150 fF, 20 V breakdown, a 500 Ohm avalanche switch that opens below 50 uA, anode at VHV - 20 V - Ve), with the 25 fF allowance of the K connection from K to ground.

Front end
---------

.. list-table::
   :header-rows: 1
   :widths: 14 22 24 40

   * - Device
     - Model
     - Size (um)
     - Connection
   * - MQ
     - pfet_g5v0d10v5
     - W 1.68, L 2.61
     - quench switch, gate on VQ, source and well on VHV
   * - RQ
     - res_xhigh_po_0p69
     - 0.69 x 21.72
     - MQ to K
   * - MCL
     - nfet_g5v0d10v5
     - W 0.42, L 0.5
     - clamp, gate on NOR(ARM, GATE)
   * - SN, SP
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - W 0.42 and 3.7, L 0.5
     - sensing inverter on VHV, K to S
   * - LN, LG, LP
     - nfet_g5v0d10v5, nfet_g5v0d10v5, pfet_g5v0d10v5
     - W 1.68, 3.36 and 0.42, L 0.5
     - level shifter on VDD, S to SLG, LG's gate on VDD
   * - SLK
     - pfet_01v8
     - W 0.42, L 0.15
     - keeper on SLG, gate on SL
   * - MG
     - nfet_01v8
     - W 0.84, L 0.15
     - GATE device, the first of the NAND that forms T
   * - MPD
     - nfet_01v8
     - W 1, L 0.15
     - pull-down, gate on P
   * - R_PD
     - res_high_po_0p35
     - 0.35 x 1.7
     - MPD to X, about 2.6 kOhm

The sizing engine sets MQ, RQ, MCL and the sensing inverter. The level shifter (``stage.shifter``) and the logic are sized in ``config/default.toml``. The inverters and two-input gates of the front end are 0.84 and 1.68 um wide (``stage.frontend_logic``), twice those of the restorer, because they drive the wiring of the front end's routed row (``doc/frontend.rst``). H1 is a starved inverter whose inner node falls at once through an nfet and rises through a pfet on VBP (W 6, L 0.35, two fingers) into a 2 x 2 um MIM, and an output inverter turns the ramp into an edge held for about 0.3 ns. T sets a latch of two NORs, and P is the latch output through an inverter of 0.84 and 1.68 um. The latch is reset by a starved rising-edge delay of P, whose inner node falls through an nfet on VBN (W 0.75, L 0.35) into a 4.5 x 4.5 um MIM, so P is w_inj wide from its own rising edge. Every starved delay follows the bias current as the line does.

Node X and the restorer
-----------------------

Node X is a NOR of VIN and P. Its VIN pull-down is an nfet of 0.84 um, and the P pull-down is MPD with R_PD in the front end. Two series pfets of 2.52 um pull X up. An inverter drives the line input LI.

The restorer takes the line output LO. The trim delay is a starved inverter whose inner node falls through an nfet on VBN (W 0.75, L 0.35) into a 2.5 x 2.5 um MIM and rises at once through a pfet, so its output D rises after the trim delay, about 1.8 ns on the drawn stage by the closed-form estimate of ``tb/recovery.py``, and falls right after LO falls. R = LO and not D is a NOR of the inverted LO and D. The stretch is a hold like H1 on R. Its starving pfet on VBP is 1.5 um wide, its MIM 2.5 x 2.5 um, and its output inverter of 0.84 and 1.68 um drives VOUT. A leading edge passes the restorer through the NOR and the hold.

Layout
------

The stage is 204.8 by 68.9 um, 14081 um² (run C19). The front end lies along the top edge, as drawn for itself (``doc/frontend.rst``), with K on its met4 pad. Below it, ``towl_line`` lies at the left, 3.6 um from the edge, and to the right of the line a core row holds node X, the line driver and the restorer. The core row is drawn by the front end's tile generator and channel router from the stage's own device lines, gate by gate in signal order (node X, the line driver, LO's inverter, the trim delay, the NOR and the hold), 65 um long. A set of met3 columns at the right edge carries every net that leaves a block.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Net
     - Layer
     - Route
   * - VDD, VHV, VSS
     - met3
     - columns 1.2 um wide from the bottom edge to the top edge
   * - GATE, ARM, VQ, VBN, VBP, DSEL[2:0]
     - met3
     - columns 0.4 um wide from edge to edge
   * - VIN, VOUT
     - met3
     - one column, VIN from the top edge down to the core row and VOUT from the core row down to the bottom edge, at the same x
   * - K
     - met4
     - the front end's pad, 0.5 um square, near the top edge
   * - X, P, LI, LO
     - met3
     - columns of their own between the blocks they join

The ports of the front end and of the core row leave their channels on met2 at the right and run on to their columns. A higher track ends at a column further left, so a via2 pad, which is wider than the track, never faces a track that passes it. LI crosses above the line on met2 and drops down its left side to the line's input. The line's OUT and DSEL ports drop down its left side into a channel of met1 tracks below the line, which run to the columns, and the line's VDD and VSS straps reach the same channel. VBP leaves its strap on met2 at the right, and VBN's strap is carried below VBP's and leaves under it.

Stage i's VOUT meets stage i + 1's VIN when the stages abut, and every other net of a column runs straight through. ``towl_test_stage2`` places two stages one above the other, the upper one's VOUT on the lower one's VIN, and is clean in drc, lvs and pex with 14 thick-oxide devices in their rings. ``towl_stage`` is clean in drc, lvs and pex, and the guard-ring check finds its 7 thick-oxide devices in their rings (run C19).

The guard-ring check named each ring's net by every label below it, so in the stage the VSS ring carried the line's and the delay units' port labels as well and failed. It now reads the checked cell's own labels only, as lvs does, and two pytest cases hold that a subcell's label neither renames the ring's net nor labels it on its own.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Bench
     - Deck
     - Set-up
   * - tuning
     - ``tb/stage_tuning.sp``
     - the runs of the line tuning bench (``doc/line.rst``) from VIN to VOUT, each from its own operating point, with the front end idle and clamped, TUNE at 0, VDD and VDD / 2 in place of the low, high and nominal currents, and at the slowest setting a pulse as wide as the stage itself restores there
   * - drift
     - ``tb/stage_drift.sp``
     - one 3.5 ns pulse into VIN at the tt code for 25 ns and mid TUNE, at 27, -40 and 125 C in one run
   * - deadtime
     - ``tb/stage_deadtime.sp``
     - armed, GATE low, one avalanche at 20 ns, 160 ns after it
   * - inject
     - ``tb/stage_inject.sp``
     - armed, GATE high from 5 ns, one avalanche at 20 ns
   * - gateoff
     - ``tb/stage_gateoff.sp``
     - armed, GATE low, one avalanche at 20 ns, X and VOUT watched to 110 ns
   * - mismatch
     - ``tb/stage_mismatch.sp``
     - one 3.5 ns pulse into VIN at the tt code for 25 ns and mid TUNE


Figures after extraction
------------------------

Every figure in this section comes from run C19, a clean-clone ``.ci/run`` at commit 78171d7, with the stage extracted by signoff and the bias cell as its netlist, unless the text names another run. Run C22 at dbe4285, whose commits after 78171d7 change pages, deck comments, pending reasons, the estimate script and a study deck outside CI, gave the same worst figure for every locked stage row, and the tuning table below at each of its 20 points, to the digits that this page prints. signoff judges the locked rows in their ``ROW/schematic`` items, because the benches hold the bias cell, and every one of them is met.

Tuning
~~~~~~

The tuning bench runs as on the schematic, except at the slowest setting. A stage in the column receives the width that the stage above restored at the same setting, and that width at code 7 and TUNE = 0 runs from 4.19 ns at ff_cold to 9.22 ns at ss_hot, so no fixed width serves every corner. A first run at the slowest setting takes a 10 ns pulse, and the slowest run takes a pulse as wide as that run's output. The last column below is that width. With the fixed 4.3 ns of the schematic bench the pulse died between units 46 and 52 at ss_hot, 125 C and 1.98 V (run C18, probe SL1), where the line's current at TUNE = 0 is the least of the lock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - fastest (ns)
     - slowest (ns)
     - least overlap (ns)
     - method error (%)
     - wrong taps
     - w_line at the slowest setting (ns)
   * - tt
     - -40
     - 1.62
     - 13.80
     - 56.15
     - 6.67
     - 0.43
     - 0
     - 6.21
   * - tt
     - -40
     - 1.98
     - 11.92
     - 54.37
     - 7.46
     - 0.44
     - 0
     - 6.31
   * - tt
     - 125
     - 1.62
     - 12.98
     - 53.28
     - 6.31
     - 0.52
     - 0
     - 5.95
   * - tt
     - 125
     - 1.98
     - 12.13
     - 60.19
     - 9.22
     - 0.51
     - 0
     - 6.90
   * - ss_hot
     - -40
     - 1.62
     - 18.63
     - 77.41
     - 9.56
     - 0.44
     - 0
     - 9.04
   * - ss_hot
     - -40
     - 1.98
     - 15.91
     - 73.46
     - 10.19
     - 0.50
     - 0
     - 8.91
   * - ss_hot
     - 125
     - 1.62
     - 17.29
     - 71.80
     - 8.74
     - 0.58
     - 0
     - 8.15
   * - ss_hot
     - 125
     - 1.98
     - 15.94
     - 78.79
     - 12.05
     - 0.60
     - 0
     - 9.22
   * - ff_cold
     - -40
     - 1.62
     - 10.22
     - 39.91
     - 4.46
     - 0.45
     - 0
     - 4.19
   * - ff_cold
     - -40
     - 1.98
     - 8.89
     - 39.73
     - 5.38
     - 0.32
     - 0
     - 4.46
   * - ff_cold
     - 125
     - 1.62
     - 9.78
     - 39.11
     - 4.45
     - 0.50
     - 0
     - 4.30
   * - ff_cold
     - 125
     - 1.98
     - 9.22
     - 45.31
     - 6.87
     - 0.47
     - 0
     - 5.07
   * - sf_cold
     - -40
     - 1.62
     - 14.31
     - 57.73
     - 6.76
     - 0.29
     - 0
     - 5.82
   * - sf_cold
     - -40
     - 1.98
     - 12.12
     - 55.40
     - 7.66
     - 0.24
     - 0
     - 6.03
   * - sf_cold
     - 125
     - 1.62
     - 12.91
     - 53.46
     - 6.43
     - 0.33
     - 0
     - 5.76
   * - sf_cold
     - 125
     - 1.98
     - 12.10
     - 60.41
     - 9.35
     - 0.34
     - 0
     - 6.67
   * - fs_hot
     - -40
     - 1.62
     - 13.66
     - 55.21
     - 6.49
     - 0.60
     - 0
     - 6.64
   * - fs_hot
     - -40
     - 1.98
     - 11.83
     - 53.56
     - 7.24
     - 0.61
     - 0
     - 6.70
   * - fs_hot
     - 125
     - 1.62
     - 13.20
     - 53.42
     - 6.19
     - 0.68
     - 0
     - 6.15
   * - fs_hot
     - 125
     - 1.98
     - 12.23
     - 60.08
     - 9.07
     - 0.73
     - 0
     - 7.12

The fast end is largest at ss_hot, -40 C and 1.62 V (18.63 ns against at most 20), and the slow end least at ff_cold, 125 C and 1.62 V (39.11 ns against at least 30). The extracted units are slower than the schematic ones, so the range moved up from 6.5 to 66.1 ns on the schematic to 8.9 to 78.8 ns. Neighbouring codes overlap by 4.45 ns at least, and every code reaches its own tap.

Front end in the stage
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - dead time, Ve 2.3 V (ns)
     - dead time, Ve 3.3 V (ns)
     - avalanche to X, Ve 2.3 V (ns)
     - avalanche to X, Ve 3.3 V (ns)
     - width at X (ns)
     - gate off, swing (% of VDD)
     - gate off, pulses
   * - tt
     - 41.23
     - 41.91
     - 1.361
     - 1.241
     - 5.36
     - 0.0033
     - 0
   * - ss_hot
     - 49.68
     - 50.48
     - 1.893
     - 1.766
     - 6.86
     - 0.0046
     - 0
   * - ff_cold
     - 33.89
     - 34.42
     - 1.033
     - 0.925
     - 3.98
     - 0.0025
     - 0
   * - sf_cold
     - 39.30
     - 39.73
     - 1.553
     - 1.413
     - 5.93
     - 0.0036
     - 0
   * - fs_hot
     - 44.10
     - 44.77
     - 1.369
     - 1.269
     - 5.26
     - 0.0032
     - 0

The dead time lies within 5 ps of the front end's own bench at every point of the same run (``frontend_dead_time``, ``doc/frontend.rst``), because the stage adds nothing to K or KQ. Avalanche to X is longest at ss_hot and Ve = 2.3 V, 1.893 ns against at most 2 ns. Along the path at that point (probe CH2) K falls through its threshold after 0.13 ns, S rises at 0.32 ns, SLG falls at 0.62 ns, SL rises at 0.88 ns, TB falls at 1.18 ns, T rises at 1.32 ns, PQB falls at 1.48 ns, P rises at 1.68 ns and X falls at 1.90 ns. The pulse former takes 0.80 ns of it against the 0.3 ns of the budget in ``doc/architecture.rst`` (Budgets), and the whole path passes the budget's 1.8 ns by 0.09 ns. The first layout of the stage ran X and P along the whole core row and gave 2.168 ns there (run C17). X then carried 37 fF, 14.5 fF of it to P, and P 41 fF. With node X at the end of the core row nearest the columns and the row under the front end's right edge, X carries 17 fF and P 22 fF (run E3), and DSEL columns were then put between X and P, P and VBP, and LI and LO.

Mismatch, node X and drift
~~~~~~~~~~~~~~~~~~~~~~~~~~

Over 40 mismatch samples at tt, code 4 and mid TUNE, σ/mean of τd is 0.0221 against at most 0.03.

.. list-table::
   :header-rows: 1

   * - Corner
     - τd at code 4 (ns)
     - VIN to X falling (ps)
     - VIN to X rising (ps)
     - skew (ps)
     - drift from 27 C (%)
   * - tt
     - 25.81
     - 102
     - 164
     - 62
     - 1.82
   * - ss_hot
     - 35.21
     - 151
     - 202
     - 51
     - 4.04
   * - ff_cold
     - 18.75
     - 76
     - 134
     - 58
     - 5.16
   * - sf_cold
     - 28.75
     - 93
     - 265
     - 172
     - 5.19
   * - fs_hot
     - 26.65
     - 116
     - 123
     - 6
     - 4.41

X's rising delay from VIN lags its falling one by up to 172 ps at sf_cold, against 50 ps of the stretch row ``x_node_skew``, where the schematic stage gave 39 ps. X rises through two series pfets into its wiring. The drift of τd from 27 C is 1.82 to 5.19%, against 3% of the stretch row ``tau_drift``.

ARM
~~~

With ARM rising 70 ns before GATE after a clamp at ss_hot and Ve = 2.3 V, where the extracted stage's dead time is 49.68 ns with the bench bias, so the lead is 1.41 dead times, the cathode is back at 3.17 V when GATE rises and a photon at GATE + 1 ns reaches X after 1.91 ns (``arm_lead_detected``). With ARM falling 5 ns before GATE falls and no photon, no pulse leaves the stage at any corner. X moves by at most 0.52% of VDD there and VOUT by at most 0.026% (``arm_fall_pulses``), against less than 0.0003% on the schematic, through the coupling of the drawn wiring.

Figures on the schematic
------------------------

Every figure below comes from run N2 on the schematic netlists unless the text names another run. The photon sweep comes from run C1, because its deck's bench NOR was widened to the stage's 2.52 um after N2. Every other figure of C1 equals N2's. With the bias cell in place of the bench bias, the tuning figures come from run TS2 and the mismatch figure from run M3, and the dead time, injection and gate-off benches gave N2's figures again to every printed digit (runs DT3, IN3 and GO3). The runs are listed at the end.

Tuning
~~~~~~

``tuning`` runs the tuning form of the line bench (``doc/line.rst``) through the whole stage at each locked corner and at the four sweep points of the lock, with the bias cell and TUNE at 0, VDD and VDD / 2 in place of the low, high and nominal currents, and the front end idle and clamped. Each setting is a transient of its own from its own operating point. On the schematic the slowest run took a 4.3 ns pulse, the least w_line of the restorer at code 7 and the low current. The table comes from run TS2 (``signoff sim signoff/towl.toml tuning --schematic`` at every locked corner, commit 69d3180). Every code reaches its own tap, and neighbouring codes overlap by 3.92 ns at least.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - fastest (ns)
     - slowest (ns)
     - least overlap (ns)
     - method error (%)
     - wrong taps
   * - tt
     - -40
     - 1.62
     - 9.80
     - 45.03
     - 5.99
     - 0.53
     - 0
   * - tt
     - -40
     - 1.98
     - 9.00
     - 44.78
     - 6.70
     - 0.34
     - 0
   * - tt
     - 125
     - 1.62
     - 9.25
     - 42.87
     - 5.72
     - 0.15
     - 0
   * - tt
     - 125
     - 1.98
     - 9.13
     - 49.49
     - 8.22
     - 0.42
     - 0
   * - ss_hot
     - -40
     - 1.62
     - 13.50
     - 63.33
     - 8.63
     - 0.30
     - 0
   * - ss_hot
     - -40
     - 1.98
     - 12.23
     - 61.58
     - 9.24
     - 0.32
     - 0
   * - ss_hot
     - 125
     - 1.62
     - 12.60
     - 58.87
     - 7.99
     - 0.22
     - 0
   * - ss_hot
     - 125
     - 1.98
     - 12.28
     - 66.12
     - 10.94
     - 0.54
     - 0
   * - ff_cold
     - -40
     - 1.62
     - 7.02
     - 31.15
     - 3.92
     - 0.04
     - 0
   * - ff_cold
     - -40
     - 1.98
     - 6.49
     - 31.94
     - 4.76
     - 0.39
     - 0
   * - ff_cold
     - 125
     - 1.62
     - 6.81
     - 30.64
     - 3.98
     - 0.21
     - 0
   * - ff_cold
     - 125
     - 1.98
     - 6.77
     - 36.29
     - 6.04
     - 0.18
     - 0
   * - sf_cold
     - -40
     - 1.62
     - 10.11
     - 45.86
     - 5.96
     - 0.34
     - 0
   * - sf_cold
     - -40
     - 1.98
     - 9.08
     - 45.21
     - 6.79
     - 0.19
     - 0
   * - sf_cold
     - 125
     - 1.62
     - 9.24
     - 42.78
     - 5.72
     - 0.45
     - 0
   * - sf_cold
     - 125
     - 1.98
     - 9.13
     - 49.27
     - 8.22
     - 0.52
     - 0
   * - fs_hot
     - -40
     - 1.62
     - 9.69
     - 44.61
     - 5.97
     - 0.84
     - 0
   * - fs_hot
     - -40
     - 1.98
     - 8.97
     - 44.59
     - 6.69
     - 0.24
     - 0
   * - fs_hot
     - 125
     - 1.62
     - 9.40
     - 43.22
     - 5.75
     - 0.37
     - 0
   * - fs_hot
     - 125
     - 1.98
     - 9.22
     - 49.85
     - 8.27
     - 0.39
     - 0

The slow end is least at ff_cold, 125 C and 1.62 V (30.64 ns against at least 30), where the low MIM corner, the low resistor corner of the bias cell and the low supply all shorten the delay. With the bench's ideal currents at 0.7 and 1.3 of 49 uA it was 31.17 ns there (run N2), and with the upper taps ending at 54 units 29.05 ns (run ST1). The bias cell's current is 20% above tt at ff_cold, so TUNE reaches down to 0.6 of the mid current. The fast end is largest at ss_hot, -40 C and 1.62 V (13.50 ns against at most 20). A 3.5 ns pulse died in the line at the slowest setting at ss_hot, 125 C and 1.98 V, where the current at TUNE = 0 is about half of tt's, so that run takes 4.3 ns, the least w_line of the restorer at code 7 and the low current. The code nearest 25 ns at tt is code 4, chosen by the sizing engine from the extracted line. On the schematic it gives 20.9 ns at tt, because the schematic units are faster.

Until commit 1447296 the bench ran eleven slots of 130 ns in one transient of 2.63 us, with 400 ns for the bias lines to settle after each TUNE step. The run form gives each setting its own operating point, so none of that time is simulated, and each run stops 2 ns after its pulse can have left. Side by side at tt, -40 C and 1.62 V, on a machine with a load average of about 5 on 8 cores, the slot form took 140.1 s of CPU time and the run form 44.4 s, 32% of it (run CT4), against the goal of a quarter. ngspice counted 73069 and 19876 Newton iterations, 27%. Every analysis evaluates the temperature and model parameters of every device again and goes through gmin stepping for its operating point, and a deck of three operating points alone took 4.3 s (run OP1), so the eleven operating points take roughly 13 s of the run. Fewer operating points would bring the run under a quarter, for example one transient for all eight codes at VDD / 2, but a pulse then follows another in the same bias, which moves the figures as the next paragraph shows.

The two forms do not give the same figures. Against the slot form of the reference run R0 (1447296) the run form moves the fastest delay by -0.03 to -0.12 ns, the slowest by -0.02 to -0.14 ns and the least overlap by -0.01 to +0.20 ns at tt, ss_hot and ff_cold, against the goal of 0.02 ns. Three things in the slot form account for it:

* The bias had not settled 400 ns after a TUNE step. With TUNE stepped from 0 to VDD and no pulse at tt, -40 C and 1.62 V (run BS1), VBP was 1.5 mV above its operating point 400 ns after the step and 0.04 mV above it 2 us after, and 400 ns after the step from VDD to VDD / 2 it was 0.7 mV below. With 1600 ns after each step (run TL1) the fastest delay of the slot form lies within 0.01 ns of the run form's at the three corners, the least overlap within 0.04 ns, and the weak pulse's delay within 7 ps at tt and ff_cold.
* The codes at VDD / 2 ran as a train of pulses 130 ns apart, with a DSEL step between each two. At ss_hot, 125 C and 1.98 V, with 1600 ns gaps, code 0 (the first of the train) lies within 7 ps of the run form, and the delay of later codes grows along the train, to 88 ps above the run form at code 7. The slowest delay takes code 7's mux delay, so it stays 0.11 ns above the run form there, against 0.03 ns at tt and 0.01 ns at ff_cold. These runs do not separate the pulses ahead from the DSEL steps, but either way a delay in the slot form depends on what ran before it in the same bias, which a bench with several pulses in flight must measure once the bias lines are filtered.
* The taps at VDD / 2 are read at code 7 in the run form and at code 0 in the slot form. At that point they differ by 21 ps at tap 7.

The run form measures each setting with one pulse in a settled line, which is what the rows ask. The pairs below are slot form (R0) / run form (TS2), in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - fastest
     - slowest
     - least overlap
   * - tt
     - -40
     - 1.62
     - 9.843 / 9.796
     - 45.089 / 45.033
     - 5.914 / 5.987
   * - tt
     - -40
     - 1.98
     - 9.075 / 9.004
     - 44.815 / 44.777
     - 6.620 / 6.704
   * - tt
     - 125
     - 1.62
     - 9.308 / 9.253
     - 42.955 / 42.874
     - 5.641 / 5.718
   * - tt
     - 125
     - 1.98
     - 9.216 / 9.128
     - 49.544 / 49.489
     - 8.121 / 8.220
   * - ss_hot
     - -40
     - 1.62
     - 13.596 / 13.504
     - 63.410 / 63.332
     - 8.524 / 8.627
   * - ss_hot
     - -40
     - 1.98
     - 12.350 / 12.235
     - 61.709 / 61.583
     - 9.109 / 9.243
   * - ss_hot
     - 125
     - 1.62
     - 12.688 / 12.605
     - 59.016 / 58.873
     - 7.832 / 7.989
   * - ss_hot
     - 125
     - 1.98
     - 12.372 / 12.276
     - 66.266 / 66.121
     - 10.743 / 10.943
   * - ff_cold
     - -40
     - 1.62
     - 7.054 / 7.023
     - 31.176 / 31.149
     - 3.922 / 3.917
   * - ff_cold
     - -40
     - 1.98
     - 6.532 / 6.485
     - 31.960 / 31.938
     - 4.713 / 4.763
   * - ff_cold
     - 125
     - 1.62
     - 6.845 / 6.808
     - 30.674 / 30.636
     - 3.935 / 3.977
   * - ff_cold
     - 125
     - 1.98
     - 6.826 / 6.772
     - 36.327 / 36.289
     - 5.973 / 6.041

The deck runs with ``.options klu`` (run K4 on the slot form) and ``.options noopiter``. The second sends each operating point straight to gmin stepping, because the direct Newton iteration never converges on this circuit, and it gave every figure of run CT4 again to the printed digit in 100 fewer iterations a run.

Front end
~~~~~~~~~

The front-end figures come from run G5 (``doc/frontend.rst``), with the bias cell, the guarded level shifter, the front-end logic at its present size and the 25 fF allowance on K, on the schematic stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - dead time, Ve 2.3 V (ns)
     - dead time, Ve 3.3 V (ns)
     - avalanche to X, Ve 2.3 V (ns)
     - avalanche to X, Ve 3.3 V (ns)
     - width at X (ns)
     - gate off, swing (% of VDD)
     - gate off, pulses
   * - tt
     - 38.8
     - 39.4
     - 0.47
     - 0.41
     - 3.93
     - 0.0002
     - 0
   * - ss_hot
     - 46.8
     - 47.6
     - 0.61
     - 0.55
     - 4.96
     - 0.0002
     - 0
   * - ff_cold
     - 32.0
     - 32.4
     - 0.39
     - 0.32
     - 2.94
     - 0.0001
     - 0
   * - sf_cold
     - 36.9
     - 37.4
     - 0.52
     - 0.44
     - 3.99
     - 0.0001
     - 0
   * - fs_hot
     - 41.5
     - 42.0
     - 0.47
     - 0.42
     - 4.05
     - 0.0002
     - 0

The dead time spreads 1.49:1, from 32.0 ns at ff_cold to 47.6 ns at ss_hot, inside the 30 to 55 ns window. The sizing engine predicts 33.6 to 49.2 ns over all 45 of its corners (``doc/sizing.rst``), and its figures count the front end's extracted wiring on K and KQ, which the schematic stage lacks. The width at X follows the bias cell's current at each corner. With the bench's ideal bias of run N2 it was 3.43 ns at ff_cold and 4.30 ns at ss_hot, and the dead time and avalanche-to-X figures of N2 lay within 0.13 ns and 0.02 ns of F1's, both taken before the allowance (MQ L 3.17 um, RQ 26.39 um). Avalanche to X is longest at ss_hot and Ve = 2.3 V, at 0.61 ns against the 2 ns row and the 1.8 ns of the budget (0.65 ns with the first level shifter in run A3). With GATE low the avalanche leaves X and VOUT still to within 0.0003% of VDD, and the GATE device tied on (fault ``gate_tied_on``) gives a pulse at every corner.

The injected pulse is 3.43 ns wide at ff_cold and 4.30 ns at ss_hot. It follows the bias current as the units do.

Mismatch and node X
~~~~~~~~~~~~~~~~~~~

Over 40 mismatch samples at tt, code 4 and mid TUNE, with the bias cell's devices drawn with the stage's, σ/mean of τd is 0.0227 against at most 0.03 (run M3). With the bench's ideal current it was 0.0210 (run N2).

.. list-table::
   :header-rows: 1

   * - Corner
     - τd at code 4 (ns)
     - VIN to X falling (ps)
     - VIN to X rising (ps)
     - skew (ps)
   * - tt
     - 20.87
     - 36
     - 48
     - 11
   * - ss_hot
     - 24.70
     - 52
     - 56
     - 4
   * - ff_cold
     - 17.81
     - 29
     - 39
     - 10
   * - sf_cold
     - 22.82
     - 34
     - 73
     - 39
   * - fs_hot
     - 21.13
     - 42
     - 33
     - 9

The pull-up of node X was widened from 1.68 to 2.52 um after its rising delay from VIN lagged the falling one by 54 ps at sf_cold (run N1). The stretch row ``x_node_skew`` holds the difference under 50 ps.

Photon sweep
~~~~~~~~~~~~

``photon`` places photons 0.25 ns apart from 2 ns before to 1 ns after each GATE edge and 1 ns apart from 6 to 3 ns before it, one front end each, and judges P. ``doc/frontend.rst`` gives the times left out and the figures on the extracted front end. The table below comes from run C1, which placed 58 photons in 0.25 ns steps from 6 ns before each edge on the schematic. A bad case is a pulse before GATE less its sensing delay, a second pulse, a runt (a width more than 30% from that of a photon well inside the window, or a swing past a quarter of VDD that never reaches VDD/2) or a photon inside the window that injects nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - bad cases
     - sensing delay (ns)
     - last injecting photon before GATE falls (ns)
     - width of P (ns)
   * - tt
     - 0
     - 0.26
     - -0.50
     - 3.94 to 3.95
   * - ss_hot
     - 0
     - 0.31
     - -0.50
     - 4.31 to 4.32
   * - ff_cold
     - 0
     - 0.23
     - -0.50
     - 3.44 to 3.45

No photon earlier than GATE injects, and photons 0.25 ns or less before GATE falls inject nothing, because their SL rises after GATE has fallen. With the first pulse former (P = H2(T), H1 about 1 ns) a photon 0.5 ns before GATE fell gave 0.59 of the full width at tt, and one 0.75 ns before it gave 0.65 at ss_hot (run PH1). With H1 at 0.3 ns a photon whose SL edge met GATE's fall still gave a 0.57 ns runt at ss_hot (run PH2). The one-shot now sets the width from P's own rising edge, and every injected pulse lies within 10 ps of the full width.

ARM
~~~

With ARM rising 70 ns (1.496 dead times) before GATE after a clamp at ss_hot and Ve = 2.3 V, the cathode is back at 3.19 V when GATE rises, and a photon at GATE + 1 ns reaches X after 0.65 ns (``arm_lead_detected``, run AL1). The lead was 73 ns until the K allowance shortened the dead time at this corner from 49.06 to 46.78 ns, after which the bench's own check refused 73 ns as 1.560 dead times (run G3). With ARM falling 5 ns before GATE falls and no photon, no pulse leaves the stage at any corner and X moves by less than 0.0003% of VDD (``arm_fall_pulses``).

Width restorer
~~~~~~~~~~~~~~

``restorer`` drives VIN at code 4 and the nominal current of the bench bias with single pulses of 1.2 to 6 ns, a lone 3.5 ns pulse to compare the pairs with, the pair of case S1 (4 ns, then 3.5 ns, leading edges 5.5 ns apart, so a gap of 1.5 ns), the same pair at gaps of 1.25 to 6.5 ns, a 2.5 ns and a 3.5 ns pulse 4.25 to 5.5 ns apart, and 3.5 ns at code 7 at both current ends. ``tb/stagepost.py`` prints these figures for the restorer cases:

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Figure
     - Case
     - Meaning
   * - ``pair_ps``
     - S1
     - larger shift of the two leading edges of the 5.5 ns pair against the lone pulse (``pair_first_ps``, ``pair_second_ps``), an edge that does not leave counting as late by the rest of its slot
   * - ``narrow_pulses``
     - S3
     - pulses that leave for a 1.5 ns input, which must be exactly one
   * - ``slow_pulses``, ``fast_pulses``
     - S3
     - pulses that leave for 3.5 ns at code 7 with the low and the high current, each exactly one
   * - ``pair_gap_ns``
     - window rule
     - least gap at VIN after a 4 ns pulse from which every wider gap of the sweep leaves two pulses, with the second edge no more than 50 ps early at LO against the lone pulse and moved by no more than 50 ps through the restorer
   * - ``recovery_spacing_ns``, ``failed_spacing_ns``
     - t_rec
     - least spacing of two leading edges at LO from which every wider pair passes the restorer within 50 ps (LO to VOUT, against the lone pulse), and the widest spacing that failed
   * - ``recovery_ns``
     - t_rec
     - the same for the gap at LO after the 4 ns pulse
   * - ``least_spacing_lo_ns``, ``least_gap_lo_ns``
     -
     - least spacing and gap that the line delivered to LO. A recovery that equals them is a bound, because the line closes every narrower gap.

The stretch rows ``restorer_pair_ps``, ``restorer_narrow_pulses``, ``restorer_slow_pulses`` and ``restorer_fast_pulses`` hold these cases. Run RX7 is the extracted stage of a09c3a7, whose core row is that of d3140fc, and RB3 the schematic, both with the present restorer, whose MIMs are 2.5 um a side. Run RX5 had the same restorer in the core row of 2dba96f, and runs RX2 and RB2 had 3 um MIMs. The figures were read by ``tb/stagepost.py`` of c23b1df.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist (run)
     - delay (ns)
     - w_line (ns)
     - 1.5 ns in, pulses
     - 2 ns in (ns)
     - code 7, low and high current (ns)
     - pulses of the pair
     - pair shift (ps)
     - least intact gap (ns)
     - recovery spacing (ns)
     - recovery gap after 4 ns (ns)
   * - tt
     - schematic (RB3)
     - 20.85
     - 2.76
     - 0
     - 2.76
     - 3.81, 2.17
     - 1
     - 28603
     - 2.5
     - at most 3.99
     - at most 1.42
   * - ss_hot
     - schematic (RB3)
     - 24.66
     - 3.11
     - 0
     - 3.10
     - 4.31, 2.44
     - 1
     - 24789
     - 2.5
     - at most 4.14
     - at most 1.53
   * - ff_cold
     - schematic (RB3)
     - 17.80
     - 2.35
     - 1
     - 2.33
     - 3.23, 1.85
     - 2
     - 289
     - 1.75
     - at most 4.25
     - at most 1.21
   * - tt
     - extracted (RX7)
     - 26.60
     - 4.04
     - 0
     - 3.44
     - 5.62, 3.15
     - 1
     - 22847
     - 3.0
     - 4.93 to 5.56
     - at most 1.91
   * - ss_hot
     - extracted (RX7)
     - 31.65
     - 4.41
     - 0
     - lost
     - 6.27, 3.40
     - 1
     - 17800
     - 3.5
     - 5.39 to 6.83
     - at most 2.11
   * - ff_cold
     - extracted (RX7)
     - 22.74
     - 3.54
     - 0
     - 3.54
     - 4.93, 2.81
     - 1
     - 26714
     - 2.5
     - 4.21 to 5.06
     - at most 1.34
   * - tt
     - extracted, 3 um MIMs (RX2)
     - 26.81
     - 4.92
     - 0
     - 4.52
     - 6.79, 3.82
     - 1
     - 22642
     - 3.0
     - 6.39 to 6.97
     - 1.73 to 2.33
   * - ss_hot
     - extracted, 3 um MIMs (RX2)
     - 31.97
     - 5.39
     - 0
     - lost
     - 7.49, 4.23
     - 1
     - 17480
     - 4.5
     - 7.44 to 8.45
     - 2.66 to 3.64
   * - ff_cold
     - extracted, 3 um MIMs (RX2)
     - 22.89
     - 4.29
     - 0
     - 4.36
     - 5.94, 3.34
     - 1
     - 26556
     - 2.5
     - 5.53 to 6.48
     - at most 1.93

A range gives the widest spacing or gap that failed and the least from which every wider one passed, and "at most" a recovery that the least gap or spacing delivered by the line already passes. Exactly one pulse leaves at code 7 at both current ends at every corner on both netlists with the bench bias, and no single input gives two. The extracted stage is 28% slower than the schematic. The wiring adds some 9 to 10 fF to each of the restorer's two MIM nodes (9.85 fF on the trim node and 8.71 fF on the hold node in RX7's tt netlist, coupling to other nets included), so the restorer of 3 um MIMs gave a w_line of 4.29 to 5.39 ns after extraction against 3.08 to 4.06 ns on the schematic. At ss_hot with the bias cell's line current, 16% below the bench bias, it gave 6.50 ns (run RX4), which would leave the 3 ns pulse of the column's pulse row 2.17 times as wide, past its limit of 2. The MIMs were therefore cut to 2.5 um a side. With them w_line is 3.54 to 4.41 ns at the bench current and 5.20 ns at ss_hot with the bias cell's current (run RX8), and at least 4.93 ns at the slowest setting, where the line needs 3.5 ns (``doc/line.rst``). The cut also shortened the recovery, so that at ss_hot the line sets the least gap and not the restorer (3.5 ns against 4.5 ns). The stage's layout with these MIMs is clean in drc and lvs in both core rows (runs DL1 and DL2).

S1 is missed on both netlists. The 1.5 ns gap of the pair closes in the line before it reaches the restorer at all three corners on the extracted stage, and at tt and ss_hot on the schematic. At ff_cold on the schematic the pair leaves as two, but the second edge is 289 ps early, 286 ps of it already at LO and 4 ps through the restorer. The gap sweep shows how the line treats the gap (second edge against the lone pulse, at LO and at VOUT, in ps, run RX7):

.. list-table::
   :header-rows: 1

   * - Gap at VIN (ns)
     - tt, LO
     - tt, VOUT
     - ss_hot, LO
     - ss_hot, VOUT
     - ff_cold, LO
     - ff_cold, VOUT
   * - 1.25 to 1.75
     - closed
     - closed
     - closed
     - closed
     - closed
     - closed
   * - 2.0
     - closed
     - closed
     - closed
     - closed
     - -258
     - -276
   * - 2.5
     - -72
     - -93
     - closed
     - closed
     - -29
     - -35
   * - 3.0
     - -19
     - -30
     - -171
     - -203
     - +41
     - +38
   * - 3.5
     - +8
     - +3
     - -18
     - -38
     - +108
     - +104
   * - 4.5
     - +62
     - +57
     - +44
     - +34
     - +73
     - +70
   * - 5.5
     - +45
     - +41
     - +32
     - +24
     - -7
     - -10
   * - 6.5
     - +6
     - +2
     - +22
     - +15
     - +7
     - +5

A gap just wider than the one that closes pulls the second edge early in the line, and the restorer pulls it early again while its hold has not recharged. Both effects fade with the gap, which ``pair_gap_ns`` measures: 3.0 ns at tt, 3.5 ns at ss_hot and 2.5 ns at ff_cold. With the bias cell's line current at ss_hot the stage is 12% slower and the least gap is 4.5 ns (run RX8). Beyond the least gap the edges of a pair also move late or early by up to 108 ps at any gap, and the first edge of the pairs lies from -94 to +12 ps (tt), -27 to +85 ps (ss_hot) and -60 to +38 ps (ff_cold) from the lone pulse, which is not the restorer's doing. On the schematic at tt, eight identical lone pulses in one transient left within 0.65 ps of each other, while the first edge of a 4 ns pulse moved by +6, +32 and -26 ps when a 3.5 ns pulse followed 8.5, 5.5 and 6 ns behind it (run H1, the same within 5 ps with a 10 ps time step). The second pulse entering the line moves the first through the bench bias lines, an ideal current into one diode device for each line. Held to the S1 figure itself, both edges within 50 ps of the lone pulse, every wider gap of the sweep passes only from 6.5 ns at ss_hot and ff_cold, and at tt the widest gap fails by its first edge (-94 ps). The bias cell, whose filter (T1 of ``doc/design_review.rst``) raises the impedance of the lines, sets that coupling in the column.

The restorer recovers when its hold node has recharged. A leading edge sets the hold node low at once, the trim releases R after its delay, and the hold node then rises through the starving pfet, crosses the threshold after the hold time, which ends VOUT at w_line, and reaches VDD about as long again later. A new leading edge that comes earlier starts from a lower level and passes the hold early. The recovery is therefore a spacing of leading edges, about the trim delay and twice the hold, whatever the width of the first pulse, as long as that pulse is as wide as the trim. After a pulse of width w at LO, t_rec is that spacing less w, and at least the trim's reset. A standalone copy of the schematic restorer of 3 um MIMs driven at LO from an ideal source gave the same second edge, within 0.7 ps, for first pulses of 2.5, 3 and 4 ns at each spacing, with the trim node back above VDD/2 within 0.15 ns of LO falling (run RA1).

``tb/recovery.py`` estimates the recovery in closed form from the sizes in ``config/default.toml``. The trim's starving nfet and the hold's starving pfet mirror the bench diodes at 0.75/3 and 1.5/6 of their width, so each carries 12.25 uA at the nominal 49 uA. Each node holds its MIM, 2 fF/um² over sides grown by 0.15 um as in the kit model (14.0 fF at 2.5 um, 19.8 fF at 3 um), and the given wiring. Every threshold is VDD/2. The trim delay and the hold time are then C VDD / (2 I), w_line is their sum and the recovery spacing the trim delay and twice the hold. The trim's reset is its node's recharge through the pfet switch, 216.7 uA at VGS = -1.8 V and VDS = -0.9 V (run RH1), 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Netlist, MIM side (run)
     - Wiring on the trim and hold nodes (fF)
     - w_line, estimate (ns)
     - w_line (ns)
     - recovery spacing, estimate (ns)
     - recovery spacing (ns)
     - measured over hand
   * - extracted, 2.5 um (RX7)
     - 9.85, 8.71
     - 3.43
     - 4.04
     - 5.10
     - 4.93 to 5.56
     - 0.97 to 1.09
   * - extracted, 3 um (RX2)
     - 10.3, 9.8
     - 4.39
     - 4.92
     - 6.57
     - 6.39 to 6.97
     - 0.97 to 1.06
   * - schematic, 3 um (RB2)
     - 0, 0
     - 2.92
     - 3.62
     - 4.37
     - 3.99 to 4.46
     - 0.91 to 1.02

All at tt. Each comparison lies well within the factor of 2 that ``recovery.py`` refuses past. The estimate leaves out the gate and drain capacitance on each node and the gate delays, which lengthen w_line, and the 50 ps allowance, which shortens the recovery, so that they roughly cancel in the recovery. At tt on the extracted stage t_rec after the 4 ns pulse, 4.53 ns wide at LO, is therefore 0.40 to 1.03 ns, against 0.57 ns estimated, and at ss_hot it is at most 2.2 ns. The injected pulse of the drawn stage is 5.36 ns at tt and 6.86 ns at ss_hot (run RI2), about 5.9 and 7.5 ns at LO if the line widens it as it widens the 4 ns pulse, so after it the hold has recharged before LO falls and t_rec is the trim's reset.

S3 holds at ff_cold on the schematic, where a 1.5 ns input leaves as one pulse. At the other points it dies in the line, as the 1.2 ns input does everywhere, so no pulse leaves, and the row ``restorer_narrow_pulses`` is a listed miss. On the extracted stage at ss_hot the 2 ns input dies in the line as well, so ``restorer_width`` reads 0 there, and with the bias cell's current at ss_hot (RX8) so does the 3.5 ns input at code 7 and the low current, so ``slow_pulses`` reads 0. A stage at that setting passes on its own w_line, 6.27 ns at the bench's low current (RX7), which the bench's 3.5 ns input does not stand for. The code 7 input should follow the restorer's width at that setting when the bench moves to the bias cell. In the column only w_inj and w_line enter a line. On the extracted stage w_line is 3.5 to 4.4 ns at code 4 and 2.8 to 6.3 ns at code 7 with the high and the low current, and a 3.5 ns input passed the line at each of those points.

No restorer, tap or TUNE change can meet S1 at the 5.5 ns spacing, because its gap closes in the line, ahead of the restorer. The units' speed sets the line's critical gap, and the fastest setting near 25 ns, code 5 at the high current of 63.7 uA, gives 25.43 ns on the extracted stage at tt and still closes gaps of 1.5 and 1.75 ns, while 2 ns leaves the second edge 466 ps early and 2.5 ns 49 ps (run RX3, 3 um MIMs). Meeting S1 would take a line whose critical gap at 25 ns lies well below 1.5 ns, so faster units and more of them, a new line layout and new tuning runs. The first pulse is also wider than the review assumed, because the drawn stage injects 5.36 ns at tt, 6.86 ns at ss_hot and 3.98 ns at ff_cold with the bias cell (run RI2), so at ss_hot the gap at 5.5 ns spacing is negative before any line. The window rule of ``doc/architecture.rst`` (Frame timing) takes the measured gap instead.

``restorer`` runs its inputs one after another in a single transient (``tb/gen_restorer.py`` writes ``tb/stage_restorer.sp``). Each slot leaves the extracted stage at least 12 ns at ss_hot to settle after its output: 45 ns for the 1.2 and 1.5 ns pulses, 55 ns for the other single pulses, 60 to 70 ns for the pairs, 110 ns at code 7 with the low current and 85 ns with the high one, where each pulse still comes 25 ns after its current step. A lost edge counts as late by the rest of its slot, and a VOUT edge ahead of its slot's input fails the post, because it belongs to the slot before. The run is 1380 ns long and took 326 to 364 s of ngspice time a corner on the extracted stage (RX7) and 145 to 206 s on the schematic (RB3), on a machine shared with other runs. Run RX1, the same deck with 55 ns pair slots, a 1 ns gap in place of 5.5 and 6.5 ns and 95 and 75 ns at code 7, gave RX2's shifts within 2.6 ps at tt and 0.5 ps at ff_cold. At ss_hot, where its pair slots left as little as 4 ns after the output, the first edges moved by up to 14 ps, and the output of the slow slot ended 0.2 ns before its slot did. RX4 (3 um MIMs), RX6 and RX8 ran at 41.16 uA, where the stage is 12% slower. In RX4 and RX6 the line put out a third pulse at LO 16.7 ns after the second of the last recovery pair (2.5 ns, then 3.5 ns, 5.5 ns apart), which reached the code 7 slot and stopped the post, so their least gaps (5.5 and 4.5 ns) were read from their logs with the post's criteria. In RX8 the pair 4.5 ns apart left a pulse at LO in the next slot, 63.8 ns after its first, and the 3.5 ns input at code 7 and the low current died in the line, where the bench bias had passed it. A pulse or a gap near the line's critical width can therefore leave the line much later than its delay, which the margin of the window rule over w_crit must cover.

The absolute delays of this deck depend on the time steps that ngspice takes under its default tolerances. Run ST1, RB1's tt deck with the step held to 10 ps, gave the lone pulse 21.190 ns against 20.869 ns, and a deck of eight identical lone pulses gave 21.216 ns at the usual step (run H1). RB2's tt deck cut after the lone slot (310 ns) gave 21.216 ns as it was, 21.291 ns with the step held to 100 ps, 21.642 ns with it allowed up to 27.6 ns, and 21.190 and 21.189 ns with 10 and 5 ps, so the whole deck's lone pulse is 1.5% short (run ST2). With ``reltol = 1e-4`` or ``trtol = 1`` the cut deck gave 21.206 and 21.207 ns in 2.6 times its run time. The benches of the other stage rows run with the same default tolerances, and their delays were not checked this way. Shifts against the lone pulse moved by up to 22 ps between ST1 and RB1, and by 33 and 106 ps where a gap had only just survived the line (the 2.5 ns pulse 4.5 ns ahead and the 1.75 ns gap, -364 against -258 ps). The restorer's own shift of each pair moved by at most 4.4 ps.

Single pulses in 45 ns slots moved the lone pulse at ss_hot by 2.8 ps and the pair's second edge by 2.1 ps (run RS15). Each input in a transient of its own, from its own operating point, saves a little more time, but at ff_cold a first pulse after the operating point leaves the stage wider than a later one. The lone pulse came out 8.7 ps wider there and the pair's second edge shift moved from 273 to 276 ps (run RS10), while 120 ns slots in the former bench moved no figure by more than 0.3 ps (run RS17). A column passes later pulses, so the bench keeps the stage in the state that earlier pulses leave. The table below compares the 980 ns deck of RS19, with the single pulses, the pair, gaps of 1 to 4.5 ns and code 7, with the reference run R0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - delay (ns)
     - w_line (ns)
     - width ratio farthest from 1
     - most pulses
     - second edge shift (ps)
     - 1.2 ns in, ratio
     - least gap at LO (ns)
     - run time (s)
   * - tt
     - R0
     - 20.869
     - 3.622
     - 0.9989
     - 1
     - 28581
     - 0
     - 1.837
     - 737
   * - tt
     - RS19
     - 20.869
     - 3.622
     - 0.9989
     - 1
     - 28581
     - 0
     - 1.837
     - 110
   * - ss_hot
     - R0
     - 24.700
     - 4.064
     - 0.9333
     - 1
     - 24750
     - 0
     - 1.527
     - 717
   * - ss_hot
     - RS19
     - 24.700
     - 4.064
     - 0.9333
     - 1
     - 24750
     - 0
     - 1.527
     - 130
   * - ff_cold
     - R0
     - 17.810
     - 3.085
     - 1.0039
     - 1
     - 273
     - 0
     - 1.217
     - 741
   * - ff_cold
     - RS19
     - 17.810
     - 3.085
     - 1.0039
     - 1
     - 273
     - 0
     - 1.217
     - 156

Every time that the post script printed lay within 0.34 ps, and every ratio within 0.00003, of R0's at the three corners, and every row read the same. The deck runs with ``.options klu``, which gave the figures of the default solver (run RS16) to every digit that the post script prints at the three corners (run RS19) and ran 11% faster side by side at tt, 131 s against 146 s (run RS18). With each input in a transient of its own it had been 10% slower (run RS12). The run times are ngspice's "Total elapsed time", R0's at a load of about 16 on the 8 cores and RS19's at a load of about 5. Side by side at tt and without KLU the former bench took 188 s and the 980 ns deck 158 s (run RS14).

Simulation cost
---------------

The times of the extracted stage's benches, the column-length run of eight extracted stages and the estimate of a whole CI run on 8 and on 2 cores are in ``doc/budget.rst``. The figures below are those of the schematic stage.

Run N2 (``signoff run signoff/towl.toml -v``) took 28 minutes 53 seconds on 8 cores, 125 minutes of CPU. The spec group took 21 minutes and the faults 8 minutes, because the faults reuse the spec results of the clean copy. The ngspice runs of the spec group took these CPU times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time (s)
   * - tuning
     - 20
     - 2537
   * - photon
     - 3
     - 1716
   * - line_tuning
     - 5
     - 728
   * - restorer
     - 3
     - 637
   * - mismatch
     - 45
     - 600
   * - deadtime, inject, gateoff, armlead, armfall, line_fit
     - 36
     - 526

These times were taken with every core busy. ``.ci/run`` on a clean clone with an empty HOME (run C1) took 24 minutes 4 seconds and 108 minutes of CPU, the spec group 17 minutes of it. The same tuning run at tt, 125 C and 1.98 V took 130 s in N2 and 49 s with three simulations on the machine (run K3), so the CPU times above overstate a quieter machine by up to 2.7 times. On 2 cores N2 would take about 63 minutes if every ngspice run kept its N2 time, above the 60 minutes that CI may take there, and less on a machine whose cores are not shared. The tuning and photon sweeps are the bench forms to shorten before the stage is drawn and extracted, which makes each run slower.

``.options klu`` gave the tuning figures of N2 to the digits printed at tt and ff_cold and ran 18% faster side by side (runs K2 and K3). In the photon sweep it gave the same figures at ff_cold in 326 s, but at tt it had not finished after 14 minutes and was stopped (run K1). The tuning deck took KLU after run K4, the other short decks after the side-by-side runs K10 to K20 of ``doc/line.rst`` (Solver), and the simulation budget of every bench is in ``doc/architecture.rst`` (Budgets).

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - N1
     - ``signoff run signoff/towl.toml``
     - e464ea8
   * - N2
     - ``signoff run signoff/towl.toml -v``
     - 1085bd7
   * - C1
     - ``bash .ci/run`` on a clean clone with an empty HOME, which runs ``make test`` and so ``signoff run signoff/towl.toml``
     - d2f8e15
   * - ST1
     - ``signoff sim signoff/towl.toml tuning --corner ff_cold --schematic``
     - dca04ce, taps ending at 54 units
   * - PH1
     - ``signoff sim signoff/towl.toml photon --corner tt,ss_hot,ff_cold --schematic``
     - 9071c3b, whose netlists equal those of e464ea8
   * - K1
     - ``signoff sim signoff/towl.toml photon --corner tt,ff_cold --schematic`` with ``.options klu`` in the deck
     - 1085bd7 with that line added
   * - K2
     - ``signoff sim signoff/towl.toml tuning --corner tt,ff_cold --schematic`` with ``.options klu`` in the deck
     - 1085bd7 with that line added
   * - K3
     - ngspice on the deck of N2's tuning run at tt, 125 C and 1.98 V, once as it was and once with ``.options klu``, side by side
     - 1085bd7
   * - PH2
     - the same as PH1
     - 47c6ecc with H1's starving pfet at W 6 um (two fingers), H2's MIM at 5.2 x 5.2 um and its nfet at 1.68 um, a tree that was not committed
   * - T3
     - ``signoff sim signoff/towl.toml tuning --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --schematic``
     - 7e71e03
   * - DT3, IN3, GO3
     - the same with ``deadtime`` and ``inject`` at ``--at ve=2.3,3.3`` and ``gateoff`` at ``--at ve=3.3``
     - 7e71e03
   * - M3
     - ``signoff sim signoff/towl.toml mismatch --corner tt --schematic --samples 40``
     - 7e71e03
   * - K4
     - ``signoff sim signoff/towl.toml tuning --corner tt --at temp=-40 --at vdd=1.62 --schematic`` with ``.options klu`` in the deck
     - 7e71e03 with that line added
   * - R0
     - ``signoff run signoff/towl.toml``, the reference run of the slot forms, on cores 0 to 5 of a machine shared with other runs
     - 1447296
   * - TS2
     - ``signoff sim signoff/towl.toml tuning --schematic`` at every locked corner, the run form
     - 69d3180
   * - TL1
     - ngspice, with signoff's start-up file, on R0's tuning decks at tt, -40 C and 1.62 V, at ss_hot, 125 C and 1.98 V and at ff_cold, 125 C and 1.62 V, with ``.param gap = 1600n`` in place of 400n, and the figures read by ``tb/linepost.py`` of 1447296
     - 1447296
   * - BS1
     - ngspice on a scratch copy of the run form's deck at tt, -40 C and 1.62 V with no input pulse, TUNE stepped from 0 to VDD at 130 ns and to VDD / 2 at 2130 ns, VBN and VBP read at 200, 400, 800, 1200 and 2000 ns after each step, against the operating point at each TUNE
     - 6e4c1ea
   * - CT4
     - ngspice on R0's tuning deck at tt, -40 C and 1.62 V and on TS2's with ``.options noopiter`` added, both at once, CPU time from ``/usr/bin/time``, and the same two decks once more with ``rusage all`` for the iteration counts
     - 1447296 and 69d3180
   * - OP1
     - ngspice on a scratch copy of the run form's deck holding three operating points (TUNE at 0, VDD and VDD / 2, with alterparam and reset between them) and no transient
     - 6e4c1ea
   * - D10
     - ``signoff sim signoff/towl.toml drift --corner ss_hot,tt`` with each run ending at 105 ns, against R0's runs of 120 ns
     - 3039505 with that length
   * - RS10
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold`` with each input in a transient of its own, from its own operating point
     - d56abed, before the deck's ``rusage`` line
   * - RS12
     - ngspice on RS10's tt run folder with RS10's deck and with ``.options klu`` added, side by side
     - d56abed
   * - RS14
     - ngspice on RS16's tt run folder with the deck of 1447296 and with RS16's deck, side by side
     - RS16's deck
   * - RS15
     - as RS16, with 45 ns slots for every single pulse
     - d56abed with that deck
   * - RS16
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold`` with the single transient of this page, before ``.options klu``
     - d56abed with that deck
   * - RS17
     - ngspice on a restorer run folder of ``signoff sim`` at ff_cold, with the deck of 1447296 and 120 ns slots
     - 1447296's deck, edited
   * - RS18
     - ngspice on RS16's tt run folder with RS16's deck and with ``.options klu`` added, side by side
     - RS16's deck
   * - RS19
     - as RS16, with ``.options klu``, the 980 ns deck
     - d56abed with that deck
   * - RB1
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold --schematic -j 2``, with a deck of single pulses, the pair, gaps of 1 to 4.5 ns and 2.5 ns pulses 4.5 to 5.5 ns ahead, 55 ns slots
     - 2dba96f with that deck, not committed
   * - RB2
     - ``signoff sim signoff/towl.toml restorer --corner tt,ff_cold,ss_hot --schematic -j 1``
     - 5a4cec7, read by ``tb/stagepost.py`` of c23b1df
   * - RX1
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold -j 1``, extracted, with RB1's slots and pairs 4.25 ns apart as well
     - 2dba96f with that deck, not committed
   * - RX2
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold -j 2``, extracted
     - 5a4cec7 (the stage layout of 2dba96f, 3 um MIMs), read by ``tb/stagepost.py`` of c23b1df
   * - RX3
     - as RX2 at tt with ``--at inom=63.7u --at code25_bit0=1 --at code25_bit1=0 --at code25_bit2=1``, code 5 at the high current
     - 5a4cec7
   * - RX4
     - as RX2 at ss_hot with ``--at inom=41.16u``, the bias cell's line current there, 16% below the bench bias (``doc/bias.rst``), read from its log where its post stopped
     - 1862c06, 3 um MIMs
   * - DL1
     - ``signoff run signoff/towl.toml --only drc,lvs`` with the restorer's MIMs at 2.5 um
     - c607a1d
   * - RX5
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold -j 2``, extracted
     - c607a1d, read by ``tb/stagepost.py`` of c23b1df
   * - RB3
     - the same with ``--schematic -j 1``
     - c607a1d
   * - RX6
     - as RX5 at ss_hot with ``--at inom=41.16u``
     - c607a1d
   * - DL2
     - ``signoff run signoff/towl.toml --only drc,lvs`` after merging the core row of d3140fc
     - a09c3a7
   * - RX7
     - ``signoff sim signoff/towl.toml restorer --corner tt,ss_hot,ff_cold -j 2``, extracted
     - a09c3a7, read by ``tb/stagepost.py`` of c23b1df
   * - RX8
     - as RX7 at ss_hot with ``--at inom=41.16u``, read from its log where its post stopped
     - a09c3a7
   * - RI2
     - ``signoff sim signoff/towl.toml inject --corner tt,ss_hot,ff_cold --at ve=2.3,3.3 -j 1``, the extracted stage with the bias cell's netlist
     - a09c3a7
   * - RI1
     - ``signoff sim signoff/towl.toml inject --corner tt,ss_hot,ff_cold --at ve=2.3,3.3 -j 2``, the extracted stage with the bias cell's netlist
     - 1862c06 (the stage layout of 2dba96f)
   * - ST1
     - ngspice on RB1's tt run folder with its deck's ``.tran 50p 1145n`` made ``.tran 50p 1145n 0 10p``
     - RB1's deck
   * - ST2
     - ngspice in RB2's tt run folder on its deck ending at 310 ns, as it was, with the step held to 100, 50, 10 and 5 ps and allowed up to 27.6 ns, and with ``reltol = 1e-4`` and with ``trtol = 1`` added to its options, two at a time
     - RB2's deck
   * - H1
     - ngspice in RB1's tt run folder on two scratch decks of its stage and bench bias: eight identical 3.5 ns pulses in 55 ns slots, and lone 3.5 ns pulses between pairs of a 4 ns and a 3.5 ns pulse 8.5, 5.5 and 6 ns apart, the second deck at the usual step and with a 10 ps step
     - RB1's netlists
   * - RA1
     - ngspice on scratch decks at tt holding the restorer's devices copied from ``build/netlist/towl_stage.spice``, the bench bias at 49 uA, 20 fF on VOUT and LO driven from an ideal source with 0.1 ns edges: a 4 ns pulse followed by a 3.5 ns pulse at gaps of 0.05 to 2 ns, and first pulses of 2.5, 3 and 4 ns followed at spacings of 3.5 to 5 ns
     - 2dba96f's netlist
   * - RH1
     - ngspice operating point of a pfet_01v8 of W 1.5 and L 0.15 at VGS = -1.8 V and VDS = -0.9 V, tt and 27 C
     - the sky130A models
   * - AL1
     - ``signoff sim signoff/towl.toml armlead --schematic`` with ARM 70 ns ahead of GATE
     - cd116f8 with that lead
   * - G5
     - ``signoff run signoff/towl.toml`` under ``taskset -c 2-7``, the front-end figures above (``doc/frontend.rst``)
     - 7ccb8fe
   * - C17
     - ``.ci/run`` on a clean clone with an empty HOME, beside the helpers' runs (load about 12 on 8 cores), 46 min 48 s, SIGNOFF FAIL on ``aval_to_x/schematic``
     - 2dba96f, the first stage layout
   * - E3
     - ``signoff sim signoff/towl.toml inject --corner ss_hot -j 2``, net capacitances read from its extracted netlist
     - d3140fc without its DSEL columns
   * - C18
     - as C17, SIGNOFF ERROR: the slowest tuning run at ss_hot, 125 C and 1.98 V measured nothing
     - d0441dd
   * - SL1
     - ngspice on C18's run folder of that tuning point, the slowest run alone with the taps written out
     - d0441dd
   * - CH2
     - ngspice on the run folder of ``signoff sim signoff/towl.toml inject --corner ss_hot --at ve=2.3``, the avalanche path written out
     - 78171d7
   * - C19
     - as C17, beside up to three other runs in its first minutes and alone after that, 30 min 22 s, SIGNOFF OPEN, faults 5 of 5
     - 78171d7
   * - C22
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 2-7``, beside C23 on cores 0 and 1, 14 min 5 s, SIGNOFF OPEN, faults 5 of 5, the worst figure of each locked stage row and the tuning table as in C19
     - dbe4285
