Sizing engine
=============

The sizing engine (``src/sizing``) sizes the front end and checks the taps of the line from equations whose kit figures are measured with ngspice 45 on the sky130A combined models. The figures are kept in ``config/kit.toml``, which ``tb/kit/characterise.sh`` writes and which is never edited by hand. Towl builds the file in as its default kit, and ``Kit::load`` reads another one.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Result
   * - ``frontend(&Config, &Kit) -> Result<FrontEnd, Error>``
     - sizes of MQ, RQ, the clamp, the sensing inverter and the level shifter, the front end's cathode capacitance, the dead time at tt and its range, the threshold at tt and its range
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
     - through ``signoff sim`` on the extracted line at the locked corners

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Command
     - Runs
     - Wall time on 3 cores
   * - ``tb/kit/characterise.sh``
     - 14 device decks
     - 2 s
   * - ``tb/kit/characterise.sh line``
     - ``make all`` and ``line_tuning`` at five corners, extracted
     - 4 min
   * - ``tb/kit/characterise.sh cases``
     - the three test decks of ``tests/cases`` at tt
     - 2 s

The unit delay is fitted from the tap readings of ``line_tuning``, as the delay per unit from IN to each tap (a fit through the origin over the eight taps) at 0.7, 1.0 and 1.3 of the bench current. The 16-unit chain of ``line_fit`` reads 5% to 6% faster at the nominal current than the units inside the extracted line, whose taps and routing load them (``doc/line.rst``), and with its figures the taps ending at 54 units reached only 43.8 ns at tt. ``characterise.sh line --schematic`` takes the figures from the schematic instead, and ``config/kit.toml`` records which netlist was used.

res_xhigh_po carries no temperature coefficient in the kit model, so RQ spreads only with the resistor corners (3149, 3622 and 2677 Ohm per um). MQ's R W / L is 14.7 kOhm at tt and 27 C and runs from 10.9 to 19.9 kOhm over the process corners and temperatures.

Dead time
---------

MQ's source and well are on VHV, its drain drives RQ and RQ's other end is the cathode. The dead time is R C ln 10 with the Elmore constant of this two-node path::

   t_dead = ln 10 ((R_MQ + R_Q) (Cj + C_K) + R_MQ C_Q)

C_K is the front end's own capacitance on the cathode (both sensing gates, the clamp drain and half of RQ). C_Q sits between MQ and RQ (MQ's drain side while on and the other half of RQ). R_MQ is R W / L of the process corner and temperature, and R_Q follows the resistor corner.

MQ is drawn 1.68 um wide, four times the least width, so that the quarter-width fault is still a drawable device. Its length and the length of RQ split the total resistance at tt by the configured share (0.25 in MQ), and the total is scaled until the geometric centre of the dead time over all 45 corners (five processes, three temperatures, three resistor corners) is 40.6 ns. Sizes are drawn on a 0.01 um step. The engine then asserts, before any layout:

* the largest over the smallest dead time does not exceed the window ratio (55 / 30), and every corner lies within 30 to 55 ns,
* the total resistance at every corner stays above Ve / 50 uA (66 kOhm at Ve = 3.3 V), so that the SPAD model quenches,
* MQ cut to a quarter of its width gives more than 55 ns at tt, so that the planted fault fails the dead-time row.

Sensing threshold and level shifter
-----------------------------------

Both devices of the sensing inverter follow I = beta W (V - Vt)² near the threshold, with the pfet counted from VHV. The threshold is::

   V_M = (Vt_n + r (VHV - Vt_p)) / (1 + r),   r = sqrt(beta_p W_p / (beta_n W_n))

The nfet is drawn at the least width and both devices at 0.5 um, and W_p is set for 1.85 V at tt and 27 C. The threshold must stay between 1.5 and 2.2 V at every process and temperature.

The level shifter's pfet is widened until its mean drive at VGS = -VDD equals the nfet's drive with 3.3 V on its gate, so that its rise and fall delays are equal at tt for a sharp input edge. The timing edge of S is the rising one, which the nfet drives, so the imbalance at the skewed corners costs only the trailing edge.

Stage delay and taps
--------------------

The stage delay at tap code k and line current I is::

   τd = taps[k] (a + b / I) + t_mux + t_fixed

with a, b and t_mux per locked corner from the kit. t_fixed covers node X, its inverter, the restorer's leading edge and the output buffer. It is configured as 1.1 ns at tt and scales with t_mux to the other corners until the stage bench measures it. At every locked corner, with TUNE at 0.7 and 1.3 of 49 uA, the slow end of each code must reach the fast end of the next, and at tt the codes must span 13 to 45.5 ns. The chooser takes the longest first tap that meets 13 ns, the shortest last tap that meets 45.5 ns and geometric steps between them, and it reports ``tau_overlap`` when the least TUNE span of t_u cannot bridge eight taps.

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
     - W 1.68, L 3.17
     - 27.7 kOhm at tt
   * - RQ (res_xhigh_po_0p69)
     - 0.69 x 26.39
     - 83.1 kOhm at tt
   * - Clamp (nfet_g5v0d10v5)
     - W 0.42, L 0.5
     -
   * - Sensing inverter
     - nfet W 0.42, pfet W 3.70, L 0.5
     - 1.850 V at tt, 1.664 (sf, -40 C) to 2.097 V (fs, 125 C)
   * - Level shifter
     - nfet W 0.42, pfet W 4.45, L 0.5
     - rise over fall 1.00 at tt, 0.49 at fs_hot, 2.75 at sf_cold

The front end adds 7.8 fF to the 150 fF of the SPAD. The dead time is 40.9 ns at tt and runs from 33.6 ns (ff, -40 C, low resistors) to 49.1 ns (ss, 125 C, high resistors), a ratio of 1.46:1 against the 1.83:1 window. The least resistance is 91.2 kOhm, and a quarter-width MQ gives 71.3 ns at tt.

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

The predictions agree with ngspice at tt (``tests/cases``): 40.87 against 40.78 ns for the dead time of the sized front end with 150 fF, 1.850 against 1.849 V for the threshold, and a rise over fall ratio of 1.00 against 0.98 for the level shifter with 20 ps input edges.
