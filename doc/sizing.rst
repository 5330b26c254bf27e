Sizing engine
=============

The sizing engine (``src/sizing``) sizes the front end and checks the taps of the line from equations whose kit figures are measured with ngspice 45 on the sky130A combined models. The figures are kept in ``config/kit.toml``, which ``tb/kit/characterise.sh`` writes and which is never edited by hand. Towl builds the file in as its default kit, and ``Kit::load`` reads another one.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Result
   * - ``frontend(&Config, &Kit) -> Result<FrontEnd, Error>``
     - sizes of MQ, RQ, the clamp and the sensing inverter, the front end's cathode capacitance, the dead time at tt and its range, the largest K load, the threshold at tt and its range
   * - ``check_taps(&Config, &Kit) -> Result<TapReport, Error>``
     - fastest and slowest stage delay and least overlap of the configured taps at each locked corner
   * - ``choose_taps(&Config, &Kit) -> Result<Vec<u32>, Error>``
     - eight even taps that meet the overlap rule and the stage range
   * - ``code_nearest_ns(&Config, &Kit, corner, target_ns) -> usize``
     - the DSEL code whose stage delay at the nominal current is nearest the target
   * - ``dead_time::dead_time_ns(&Config, &Kit, &Quench, &CathodeLoad, &Corner) -> f64``
     - predicted dead time of given sizes at any process, resistor corner and temperature
   * - ``threshold::threshold_v(&Config, &Kit, n, p, Process, celsius) -> f64``
     - predicted switching threshold of a sensing inverter
   * - ``delay::stage_delay_ns(&Config, &Kit, units, current_ua, corner) -> f64``
     - predicted stage delay through a tap at a locked corner
   * - ``bias::size(&Config, &Kit) -> Result<BiasSizes, Error>``
     - the bias cell's PTAT share, R1 and R2, copy counts, diode current and the unit-delay drift that the kit predicts at tt
   * - ``toa::Jitter::sigma_ps(stages, position) -> Result<f64, Error>``
     - σ of the time of arrival at one position of a column under either uncertainty law
   * - ``toa::Jitter::worst(stages) -> Result<(usize, f64), Error>``
     - position and σ of the most uncertain stage of a column

The design targets are kept in the ``[frontend]`` and ``[tuning]`` tables of ``config/default.toml``. Errors are one line long and name the row or the quantity that cannot be met (``dead_time``, ``tau_overlap``, sensing threshold, tuning range).

Kit figures
-----------

Each device deck runs in its own folder under ``build/kit`` with one ngspice thread, and the models are included in the order that ``signoff sim`` uses. FET figures are taken with the nominal resistor and capacitor corners, and resistor figures at tt, because neither model depends on the other corner. Temperatures are -40, 27 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Figure
     - Deck
     - Conditions
   * - RQ resistance per um and fixed part
     - ``tb/kit/resistor.sp``
     - res_xhigh_po_0p69 at 10 and 40 um, 0.1 V across near VHV, typical, high and low
   * - R_PD resistance per um and fixed part
     - ``tb/kit/resistor.sp``
     - res_high_po_0p35 at 5 and 20 um near VSS
   * - MQ on-resistance R W / L
     - ``tb/kit/mos.sp``
     - pfet_g5v0d10v5 W 1.68 um, L 3 um, VGS = -3.3 V, VDS = -0.1 V, five process corners
   * - Square law of the sensing devices (Vt and beta)
     - ``tb/kit/mos.sp``
     - inputs of 1.6 and 2.1 V with the output at VHV / 2, L 0.5 um
   * - Level-shifter drive per um
     - ``tb/kit/shifter.sp``
     - mean drain current at VDS of VDD and VDD / 2, nfet gate at 3.3 V, pfet gate at VSS and source on VDD, locked corners
   * - Cathode capacitance
     - ``tb/kit/cathode.sp``
     - charge over a cathode swing of 0.5 to 3.3 V for the inverter gates and the clamp drain, RQ's capacitance to its body, MQ's drain side at 1 MHz while on, tt and 27 C
   * - Unit delay fit and mux delay
     - ``tb/line_tuning.sp``
     - through ``signoff sim`` on the extracted line at the locked corners, and at tt at -40 and 125 C for the bias cell's temperature law
   * - pnp emitter voltage and line mirror ratio
     - ``tb/kit/bias.sp``
     - one pnp_05v5 W3p40L3p40 at 0.4 uA at tt and three temperatures, and one starving device over a stack of 14 copies on its gate with its drain at VDD / 2, at tt and three temperatures and at the locked corners

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Command
     - Runs
     - Wall time on 3 cores
   * - ``tb/kit/characterise.sh``
     - 19 device decks
     - 2 s
   * - ``tb/kit/characterise.sh line``
     - ``make all``, ``line_tuning`` at five corners and at tt at -40 and 125 C, extracted
     - 6 min
   * - ``tb/kit/characterise.sh cases``
     - the three test decks of ``tests/cases`` at tt
     - 2 s

The unit delay is fitted from the tap readings of ``line_tuning``, as the delay per unit from IN to each tap (a fit through the origin over the eight taps) at 0.7, 1.0 and 1.3 of the bench current. The 16-unit chain of ``line_fit`` reads 5% to 6% faster at the nominal current than the units inside the extracted line, whose taps and routing load them (``doc/line.rst``), and with its figures the taps ending at 54 units reached only 43.8 ns at tt. ``characterise.sh line --schematic`` takes the figures from the schematic instead, and ``config/kit.toml`` records which netlist was used.

res_xhigh_po carries no temperature coefficient in the kit model, so RQ spreads only with the resistor corners (3149, 3622 and 2677 Ohm per um). MQ's R W / L is 14.7 kOhm at tt and 27 C and runs from 10.9 to 19.9 kOhm over the process corners and temperatures.

Dead time
---------

MQ's source and well are on VHV, its drain drives RQ and RQ's other end is the cathode. The dead time is R C ln 10 with the Elmore constant of this two-node path::

   t_dead = ln 10 ((R_MQ + R_Q) (Cj + C_load + C_wK + C_K) + R_MQ (C_Q + C_wKQ))

Cj is the SPAD junction (150 fF). C_load is the allowance for the K connection, the wire from the column's K pin to the SPAD (``k_load_ff``, 25 fF), which the datasheet gives as the largest load on K that the column accepts. Every bench that holds a SPAD carries it on K. C_wK and C_wKQ are the front end's own extracted wiring on K and on KQ (``k_wiring_ff`` and ``kq_wiring_ff``). C_K is the front end's device capacitance on the cathode (both sensing gates, the clamp drain and half of RQ), and C_Q sits between MQ and RQ (MQ's drain side while on and the other half of RQ). R_MQ is R W / L of the process corner and temperature, and R_Q follows the resistor corner.

The wiring figures are each net's parasitic capacitance in ``cells.spice`` of run G4 (``signoff sim signoff/towl.toml fe_deadtime`` on the extracted front end at the sizes below), summed over every capacitor that touches the net. K carries 8.64 fF and KQ 5.45 fF. The coupling between K and KQ (0.64 fF) is counted in both. The figures follow the layout, so they must be read again when RQ, MQ or the thick-oxide groups change. At the sizes of run F1 (RQ 26.39 um) they were 7.92 and 5.87 fF (run A0), and with RQ at 21.8 um and the first level shifter 7.87 and 5.45 fF (run A2). The guard LG of the level shifter sits in the ring of the sensing nfet and the clamp, and K's wiring grew by 0.77 fF with it.

MQ is drawn 1.68 um wide, four times the least width, so that the quarter-width fault is still a drawable device. Its length and the length of RQ split the total resistance at tt by the configured share (0.25 in MQ), and the total is scaled until the geometric centre of the dead time over all 45 corners (five processes, three temperatures, three resistor corners) is 40.6 ns. Sizes are drawn on a 0.01 um step. The engine then asserts, before any layout:

* the largest over the smallest dead time does not exceed the window ratio (55 / 30),
* the allowance does not exceed the largest K load that keeps every corner within the window with the drawn sizes, the load at which the slowest corner reaches 55 ns,
* every corner lies within 30 to 55 ns,
* the total resistance at every corner stays above Ve / 50 uA (66 kOhm at Ve = 3.3 V), so that the SPAD model quenches,
* MQ cut to a quarter of its width gives more than 55 ns at tt, so that the planted fault fails the dead-time row.

Each fF on K adds ln 10 (R_MQ + R_Q) to the dead time of a corner, so the largest K load is the allowance plus the least, over the corners, of (55 ns - t_dead) divided by that slope. ``FrontEnd::largest_k_load_ff`` returns it, and ``towl build`` writes it as a comment above ``k_load`` in ``build/bench/towl_bench.spice``.

Sensing threshold and level shifter
-----------------------------------

Both devices of the sensing inverter follow I = beta W (V - Vt)² near the threshold, with the pfet counted from VHV. The threshold is::

   V_M = (Vt_n + r (VHV - Vt_p)) / (1 + r),   r = sqrt(beta_p W_p / (beta_n W_n))

The nfet is drawn at the least width and both devices at 0.5 um, and W_p is set for 1.85 V at tt and 27 C. The threshold must stay between 1.5 and 2.2 V at every process and temperature.

The level shifter is sized in ``config/default.toml`` (``stage.shifter``) rather than by the engine, because its sizes are set by the overshoot that S's edge couples onto the thin gate SLG (``doc/frontend.rst``, Device voltages). The timing edge of S is the rising one, which LN drives through the guard LG. LP only restores SLG after the avalanche and is drawn at the least width. By the kit's drive figures LN alone drives 42 times as much as LP at tt, 21 times at fs_hot and 117 times at sf_cold (``shifter_skew``), so SLG's restoring edge is slow, which the dead time of some 40 ns leaves room for.

Stage delay and taps
--------------------

The stage delay at tap code k and line current I is::

   τd = taps[k] (a + b / I) + t_mux + t_fixed

with a, b and t_mux per locked corner from the kit. t_fixed covers node X, its inverter, the restorer's leading edge and the output buffer. It is configured as 1.1 ns at tt and scales with t_mux to the other corners until the stage bench measures it. At every locked corner, with TUNE at 0.7 and 1.3 of 49 uA, the slow end of each code must reach the fast end of the next, and at tt the codes must span 13 to 45.5 ns. The chooser takes the longest first tap that meets 13 ns, the shortest last tap that meets 45.5 ns and geometric steps between them, and it reports ``tau_overlap`` when the least TUNE span of t_u cannot bridge eight taps.

Bias cell
---------

The nfet diode current at mid TUNE is the nominal 49 uA over the kit's mirror ratio at tt (17.9), 2.73 uA. The fixed part at TUNE = 0 is 0.6 of it and is carried by three copies of the core, so the core current I0 is 0.546 uA, and the tail is four copies (1.4 at TUNE = VDD). The PTAT share is found by bisection so that the unit delay at tt, a(T) + b(T) / I(T), is the same at -40 and 125 C. The kit gives b = 25.30, 23.72 and 23.24 ns uA at -40, 27 and 125 C on the extracted line, so the line current must fall with temperature, and the share comes out at 0.34 (0.19 uA PTAT, 0.36 uA CTAT). I(T) follows the PTAT part as T, the CTAT part as Q1's VBE at its own PTAT current, and the stack mirror's own ratio at the three temperatures. R1 is VT ln 8 over the PTAT current (288 kOhm) and R2 Q1's VBE over the CTAT current (1.77 MOhm). The engine predicts a unit-delay drift of at most 2.0% over the range at tt and an idle current of 7.7 uA. ``doc/bias.rst`` compares this with the stage benches.

Time-of-arrival uncertainty
---------------------------

A time of arrival picks up the jitter of every stage that its pulse passes on the way to OUT. The streak camera paper ("A 128x2 CMOS Single-Photon Streak Camera with Timing-Preserving Latchless Pipeline Readout", text with Fig. 21.8.1) treats the stage delays as independent and gives, for positions j = 0 to N - 1::

   σ²(TOA(j)) = (N - j - 1) σ²(τd) + σ²(SPAD) + σ²(INJ)

In Towl the pulse also passes the stage that injects it, and the bias lines are shared by every stage, so their part adds linearly along the column::

   σ²(TOA(j)) = (N - j) σ²(τd,local) + (N - j)² σ²(τd,bias) + σ²(SPAD) + σ²(INJ)

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Term
     - Meaning
     - Source for ``towl toa``
   * - σ(τd)
     - jitter of one stage in the paper's law
     - sqrt(local² + bias²) of the two parts below
   * - σ(τd,local)
     - jitter that the stage's own devices add, independent from stage to stage
     - ``--local-ps``, from the stage jitter runs
   * - σ(τd,bias)
     - jitter that the shared bias lines add in each stage, the same in every stage
     - ``--bias-ps``, from the stage jitter runs
   * - σ(INJ)
     - jitter of the injection, from the avalanche to node X
     - ``--inj-ps``, from the avalanche-to-X jitter
   * - σ(SPAD)
     - jitter of the detector
     - ``spad_jitter_ps`` in the ``[frontend]`` table (64 ps)

The configured SPAD figure is the one measured on the streak camera, because the bench SPAD model has no jitter of its own. Both laws are coded in ``sizing::toa``. ``worst`` returns the position with the greatest σ, the lowest position on a tie. A column of no stages, a position at or beyond N, and a negative, NaN or infinite jitter are errors.

``towl toa --local-ps X --bias-ps Y --inj-ps Z [--stages 4,8,16] [--config FILE]`` prints, for each column length, the worst position and its σ under the column's law, and the paper's law at the same position with σ(τd) = sqrt(X² + Y²). A missing or unreadable option value is an error.

With the camera's measured figures (44.5 ps a stage, 64 ps SPAD and 60.4 ps injection, text and Fig. 21.8.7 of the same paper), the paper's law gives 147.0 ps at j = 0 and 88.0 ps at j = 7 for N = 8. The jitter row of the budget (20 ps local and 13 ps bias a stage, 30 ps injection) gives the following table with ``towl toa --local-ps 20 --bias-ps 13 --inj-ps 30``. These are budget figures, not results of the jitter runs::

   stages  worst j  column (ps)  published (ps)
        4        0         96.4            81.9
        8        0        137.9            94.8
       16        0        233.8           116.3

Default configuration
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Device
     - Size (um)
     - Result
   * - MQ (pfet_g5v0d10v5)
     - W 1.68, L 2.61
     - 22.8 kOhm at tt
   * - RQ (res_xhigh_po_0p69)
     - 0.69 x 21.72
     - 68.4 kOhm at tt
   * - Clamp (nfet_g5v0d10v5)
     - W 0.42, L 0.5
     -
   * - Sensing inverter
     - nfet W 0.42, pfet W 3.70, L 0.5
     - 1.850 V at tt, 1.664 (sf, -40 C) to 2.097 V (fs, 125 C)
   * - Level shifter (configured)
     - LN W 1.68, LG W 3.36, LP W 0.42, L 0.5
     - LN over LP drive 42 at tt, 21 at fs_hot, 117 at sf_cold

The cathode carries 150 fF of junction, 25 fF of allowance, 8.64 fF of wiring and 7.68 fF of the front end's devices, and KQ carries 7.55 fF of devices and 5.45 fF of wiring. The dead time is 40.88 ns at tt and runs from 33.57 ns (ff, -40 C, low resistors) to 49.16 ns (ss, 125 C, high resistors), a ratio of 1.46:1 against the 1.83:1 window. The largest K load is 48.2 fF, set by the same slow corner, so the allowance keeps 23 fF in hand. The least resistance is 75.1 kOhm (ff, -40 C, low resistors), and a quarter-width MQ gives 72.1 ns at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - fastest (ns)
     - slowest (ns)
     - least overlap (ns)
     - code nearest 25 ns
   * - tt
     - 12.97
     - 49.23
     - 5.05
     - 4
   * - ss_hot
     - 16.33
     - 56.31
     - 4.77
     - 2
   * - ff_cold
     - 10.70
     - 43.72
     - 5.11
     - 5
   * - sf_cold
     - 14.38
     - 54.13
     - 5.34
     - 3
   * - fs_hot
     - 12.82
     - 50.78
     - 5.89
     - 4

The configured taps (22, 26, 30, 34, 40, 46, 52 and 58 units) pass, with 0.03 ns to spare at the fast end at tt. The fit through the origin puts the fastest line setting about 0.34 ns above the direct reading at OUT, so the real margin is larger. The chooser returns 22 to 54 units, the shortest list that meets 45.5 ns at tt on the extracted line. The configured list ends at 58 units because the stage rows run on the schematic for now, and the schematic stage is some 15% faster than the extracted one, which left its slow end at 29.0 ns at ff_cold, 125 C and 1.62 V with the taps ending at 54 (``doc/stage.rst``). The figures above come from ``config/kit.toml`` as written by ``tb/kit/characterise.sh line`` on the 58-unit taps.

The predictions agree with ngspice at tt (``tests/cases``): 40.88 against 40.66 ns for the dead time of the sized front end with 150 fF, the allowance and the wiring as lumped capacitors, 1.850 against 1.849 V for the threshold, and a rise over fall ratio of 1.00 against 0.98 for an inverter of the thick devices (nfet W 0.42, pfet W 4.45 um) with 20 ps input edges, which checks the kit's drive figures. ``doc/frontend.rst`` compares the dead time with the extracted front end (run G3).
