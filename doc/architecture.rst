===================
Column architecture
===================

The Towl column reads out the times of arrival of a column of gated SPADs through a latchless delay line, after the timing-preserving pipeline of "A 128x2 CMOS Single-Photon Streak Camera with Timing-Preserving Latchless Pipeline Readout" (Fig. 21.8.1 and Fig. 21.8.3). Each stage contains a gated SPAD front end and a current-starved line element. A photon detected in stage j starts a pulse at node X of that stage, which runs down through the stages below to the column output. Pulses of lower stages leave first, so the output carries the times of arrival in reverse order, and a missing pulse marks a SPAD that did not fire.

Towl, a Rust program, sizes the cells, writes the SPICE netlists used as LVS references, draws the leaf cells with gds21, tiles columns of 4, 8 and 16 stages and writes the LEF (lef21), symbol and Verilog views. Verification runs ngspice 45, Magic 8.3, Netgen and KLayout 0.30 with the sky130A decks through ``signoff``, and Python serves only for bench post-processing. ``towl_delay_unit``, ``towl_line``, ``towl_frontend`` and ``towl_stage`` are drawn (``doc/frontend.rst``, ``doc/stage.rst``). ``towl_bias`` is a netlist sized by the sizing engine, and its benches run on the schematic (``doc/bias.rst``). The other cells, benches and views described here are still to be built.

Column
------

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     - 1.8 V (1.62 to 1.98 V)
     - line, logic and level-shifter output
   * - VHV
     - supply
     - 3.3 V
     - quench, clamp and sensing inverter
   * - VSS
     - ground
     - 0 V
     - the only substrate tie
   * - K[N-1:0]
     - inout
     - VHV
     - SPAD cathodes, stage 0 at the top, each loaded by at most 25 fF of connection to its SPAD (``k_load_ff``)
   * - GATE
     - input
     - VDD
     - detection window, active high
   * - ARM
     - input
     - VDD
     - arms the SPADs by releasing the clamps and turning the quench on
   * - DSEL[2:0]
     - input
     - VDD
     - coarse stage delay code
   * - TUNE
     - input
     - 0 to VDD
     - fine stage delay, analog
   * - LINE_IN
     - input
     - VDD
     - top of the line, low during a frame, carries the calibration pulse between frames and the bench pulse
   * - OUT
     - output
     - VDD
     - bottom of the line

The column is ``towl_bias`` above N copies of ``towl_stage`` and an output buffer. Stages abut vertically, VOUT of stage i landing on VIN of stage i+1, and the supplies, GATE, ARM, DSEL and the bias lines run straight through. Each stage brings K[i] up to met4 for the SPAD array above.

Frame timing
~~~~~~~~~~~~

A frame must keep the following rules:

* ARM rises at least 1.5 dead times before GATE, so that a clamped cathode is back within 10% of Ve when the window opens.
* GATE stays high for the window τg, with τg ≤ τd - w_inj,max - max(w_crit, t_rec). This is the window rule. w_inj,max is the widest pulse that P injects at X, w_crit the least gap after it that the line carries at the setting in use, and t_rec the width restorer's recovery after it (see Width restorer).
* ARM falls only after GATE has fallen.
* GATE rises again no sooner than N τd + τg + t_inj + t_buf + w_line + t_rec after its previous rise, where t_rec is the recovery time of the width restorer. τd here is the actual stage delay, as calibrated, and not its nominal value. A shorter period lets pulses of the previous frame that are still in the line mix with the new one.
* The calibration pulse on LINE_IN (see Timing and decode) is sent only after the last pulse of a frame has left OUT, and the next GATE rise waits until it has left as well.

A pulse injected in stage j late in the window and the pulse of stage j - 1 from early in it reach node X of stage j τd - τg apart, the injected one first. The gap between them must pass the line and the restorer of every later stage. The stage bench measures max(w_crit, t_rec) as one figure, the least gap at VIN after a 4 ns pulse from which every wider gap leaves the stage as a second pulse, with its leading edge no more than 50 ps early at the line output and moved by no more than 50 ps through the restorer (``doc/stage.rst``, Width restorer). On the extracted stage at code 4 and mid TUNE:

.. list-table::
   :header-rows: 1

   * - Corner
     - τd at code 4 (ns)
     - w_inj at X (ns)
     - least gap (ns)
     - τd - τg at least (ns)
   * - tt
     - 26.60
     - 5.36
     - 3.0
     - 8.4
   * - ss_hot
     - 31.65
     - 6.86
     - 3.5, and 4.5 at the bias cell's current
     - 10.4, and 11.4 at the bias cell's current
   * - ff_cold
     - 22.74
     - 3.98
     - 2.5
     - 6.5

τd and the least gap come from run RX7 with the bench bias, an ideal 49 uA at every corner, and w_inj from the injection bench with the bias cell (run RI2 of ``doc/stage.rst``, the larger of Ve = 2.3 and 3.3 V). At ss_hot the bias cell's line current is 16% below the bench bias, and with it the least gap is 4.5 ns (run RX8). At ff_cold the injected pulse is 0.02 ns narrower than the bench's 4 ns, which the last column rounds up. At τd = 25 ns the window may therefore last at most 13.6 ns, against the 19.5 ns that the plan assumed. A pulse or a gap near the line's critical width can leave the line much later than its delay (run RX8), so the rule takes the measured gap as it is. The figures hold at code 4 and mid TUNE. At the slowest setting the line loses pulses narrower than 3.0 to 3.5 ns (``doc/line.rst``) and w_inj widens with the lower current, so the rule needs that setting's own figures, which no bench measures yet.

The window opens when H1 follows GATE, so a slower GATE edge opens it later than GATE's VDD/2 crossing. The opening figures of the photon sweep (``doc/frontend.rst``, Photon times) hold for the sweep's 0.1 ns GATE edge.

SPAD model
~~~~~~~~~~

The SPAD is not drawn. Benches attach a behavioural model to each K pin, with a junction capacitance Cj of 150 fF, a breakdown voltage Vbd of 20 V and an avalanche switch with 500 Ohm series resistance that closes at the photon time and opens when its current falls below 50 uA. The anode sits at VHV - Vbd - Ve, so the cathode swing is the excess bias Ve. The model also holds 25 fF from K to ground, the allowance for the connection from the column's K pin to the SPAD, which is the largest K load that the column accepts (``doc/sizing.rst``). The model stays with the benches and is not part of any signed-off cell.

Stage
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Function
   * - VIN, VOUT
     - line input from the stage above and output to the stage below, active high
   * - K
     - cathode
   * - GATE, ARM, DSEL[2:0]
     - as on the column
   * - VBN, VBP
     - line bias from ``towl_bias``, already scaled by TUNE
   * - VQ
     - quench gate from ``towl_bias``, at VSS while ARM is high and at VHV while ARM is low
   * - VDD, VHV, VSS
     - supplies

The stage delay τd runs from VIN rising through VDD/2 to VOUT rising through VDD/2.

Front end
~~~~~~~~~

The cathode recharges from VHV through the quench switch MQ (pfet_g5v0d10v5) in series with the quench resistor RQ (res_xhigh_po). The gate of MQ is VQ, so MQ conducts while ARM is high and is off while ARM is low, and a clamped stage draws no current. RQ carries about three quarters of the recharge resistance. res_xhigh_po has no temperature coefficient in the kit model, so the dead time R C ln 10 moves only with the resistor corners, and the exponential recharge makes it independent of Ve. MQ keeps the remaining quarter, so MQ cut to a quarter of its width moves the dead time out of its window. The total resistance must stay above 66 kOhm at the low resistor corner, so that at Ve = 3.3 V the avalanche current falls below the 50 uA at which the SPAD model quenches.

The clamp MCL (nfet_g5v0d10v5), driven by NOR(ARM, GATE), pulls the cathode to VSS while ARM and GATE are both low. A clamped SPAD sits at or below breakdown, so no avalanche of the previous frame can leave a stage half recharged when the next window opens. The clamp cannot engage inside the window, so an ARM edge cannot look like an avalanche.

The sensing inverter (pfet_g5v0d10v5 and nfet_g5v0d10v5 on VHV) turns the falling cathode into a rising node S. Its threshold must lie between 1.5 and 2.2 V at every corner. The lower bound leaves 0.5 V of overdrive at Ve = 2.3 V, where the cathode falls only to 1.0 V.

The level shifter turns S into SLG, the input of a thin inverter that gives SL. Every device on S is thick oxide. LN (nfet_g5v0d10v5) pulls SLG down through the guard LG, a second nfet_g5v0d10v5 whose gate is on VDD, and LP (pfet_g5v0d10v5, source and well on VDD) pulls SLG up after the avalanche. 3.3 V on LP's gate against its 1.8 V source turns it off without stress. S rises by 3.3 V in about 0.2 ns and couples through LN's overlap capacitance onto LN's drain, which overshoots VDD. LG is off while its drain is above VDD, so the overshoot stays on thick-oxide terminals. LP is drawn at the least width, because its gate is on S and its drain on SLG, and a thin keeper pfet whose gate is SL holds SLG at VDD while S rises. Without the guard, S's edge lifted the thin gate by about 0.4 V past VDD (case T3 of ``doc/design_review.rst``).

The gated pulse former drives the pull-down::

   T = GATE and SL and H1(GATE and not SL)
   P = one-shot(T), w_inj wide

H1 is a starved delay on VBP that passes a rising edge at once and holds a falling edge for about 0.3 ns. In an open window with an idle armed SPAD, GATE and not SL is high. A photon raises SL, and T rises at once until H1 releases or GATE falls. T sets a NOR latch whose output drives P, and a starved rising-edge delay on VBN resets the latch w_inj (about 4 ns) after P rises, so P is either absent or w_inj wide, however short T was. A SPAD that fired before the window has SL high when GATE rises, so the held term never rises and nothing is injected. T cannot rise after GATE falls, and a photon just before GATE falls still gives a full pulse because the latch holds it. The GATE device MG is the NMOS on GATE in the NAND that forms T. The edge uncertainty left is the sensing and level-shifter delay at the opening edge and one gate delay at the closing edge.

The plan held P with a falling-edge hold H2 after T, and H1 for about 1 ns. The photon sweep on the schematic (R7) showed that a photon just before GATE falls then leaves P at about 0.6 of its full width, because T is cut short and the hold only adds a fixed time to it (run PH1 of ``doc/stage.rst``). With H1 cut to 0.3 ns the spread shrank, but a photon whose SL edge met GATE's falling edge still gave a 0.57 ns runt at ss_hot (run PH2). The one-shot removes both, and w_inj no longer depends on T.

P drives MPD (nfet_01v8), which pulls X low through R_PD (res_high_po), as T_PD and R_PD do in Fig. 21.8.3 of the streak camera paper. The pull-down path is drawn with one cut at each level, each in a single column, so that one missing via opens it and LVS sees the fault.

The front end is drawn as one row of device tiles under a met2 routing channel (``doc/frontend.rst``). Its inverters and two-input gates are twice the restorer's size, because each drives some 10 to 19 fF of wiring along the row.

Line element
~~~~~~~~~~~~

Node X is a NOR of VIN and P, sized so that its rising and falling delays differ by at most 50 ps. X drives an inverter, ``towl_line`` and the width restorer, which drives VOUT. ``towl_delay_unit`` and ``towl_line`` are drawn, node X and the restorer are netlisted with the stage, and towl writes all of them from ``config/default.toml``.

``towl_delay_unit`` (ports IN, OUT, VBN, VBP, VDD, VSS) is a current-starved inverter loaded by a MIM capacitor.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 48

   * - Device
     - Model
     - Size (um)
     - Connection
   * - MPS
     - pfet_01v8
     - W 6, L 0.35, 2 fingers
     - starving device, gate on VBP, source on VDD
   * - MP
     - pfet_01v8
     - W 1.6, L 0.15
     - switch, gate on IN
   * - MN
     - nfet_01v8
     - W 0.8, L 0.15
     - switch, gate on IN
   * - MNS
     - nfet_01v8
     - W 3, L 0.35
     - starving device, gate on VBN, source on VSS
   * - C
     - cap_mim_m3_1
     - 3 x 3
     - OUT to VSS, about 20 fF

``towl_line`` is a chain of 59 units with eight taps at even unit counts, selected by DSEL[2:0].

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20 20 20 20 20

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

The ratio of neighbouring taps (at most 1.18) must stay below the worst-corner TUNE span of the unit delay less 5%, so that the TUNE ranges of neighbouring codes overlap. Each tap node drives one small inverter, and the 59th unit is there only to load the last tap, so all taps see the same load. The tap inverters feed a three-level transmission-gate mux (DSEL0 at the first level), whose complements come from three select inverters, and one output inverter drives OUT.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Function
   * - IN
     - line input, active high
   * - OUT
     - line output, same polarity as IN
   * - DSEL0, DSEL1, DSEL2
     - tap code, DSEL0 the least significant bit
   * - VBN, VBP
     - bias of the starving devices
   * - VDD, VSS
     - supplies

The unit delay t_u does not follow 1/I at these currents, because the switch devices add a fixed part and the starving devices leave saturation at 1.62 V. The sizing engine therefore uses t_u = a + b/I, with a and b fitted per corner from a simulated chain. The starving devices are long (L = 0.35 um) and wide for a low saturation voltage, so that TUNE (0.7 to 1.3 of the mid current) moves t_u by at least 1.4:1 at ss_hot and 1.62 V.

At the bench bias of 49 uA (mid TUNE) t_u is 0.57 ns at tt on the extracted unit, and the fit gives a = 0.11 ns and b = 22.5 ns uA. The TUNE span of t_u is 1.54:1 at ss_hot. The taps were first chosen on the extracted line so that it spans 11.9 ns or less to 44.4 ns or more at tt, which leaves about 1.1 ns for node X and the restorer within the stage bounds of 13 and 45.5 ns. The schematic stage is some 15% faster than the extracted line, and its slow end fell to 29.0 ns at ff_cold, 125 C and 1.62 V, below the 30 ns of the slow-end row (``doc/stage.rst``). The upper taps were therefore moved to 30 to 58 units, which keeps the fast end and lengthens the slow end on both netlists. At the slowest setting the line loses pulses narrower than a critical width of 3.0 to 3.5 ns at ss_hot, sf_cold and fs_hot, so w_inj and w_line must stay at 3.5 ns or more at that setting. Both are starved delays that widen with the units at the low current, and on the schematic stage w_line is 4.3 to 5.6 ns at code 7 and the low current while it is 3.1 to 4.1 ns at the nominal current (``doc/stage.rst``). ``doc/line.rst`` gives these figures per corner with the runs that made them. The line benches bias the line from ideal current sources into diode devices sized like the starving devices, and the stage benches take their bias from ``towl_bias``. Its current follows the resistor corner, about 15% low at ss_hot and 15% high at ff_cold, so TUNE spans 0.6 to 1.4 of the mid current there, and at the slowest setting of ss_hot a 3.5 ns pulse dies in the line at 125 C and 1.98 V while the 4.3 ns that the restorer gives there passes.

A tuning bench that reads all delays at the tap nodes passes even when a mux code selects the wrong tap. The line bench therefore steps DSEL through all eight codes at the nominal current at each corner, one pulse per code measured from IN to OUT, and ``tb/linepost.py`` fails when a code's delay lies nearer another tap than its own. Tap-node readings, plus the measured mux delay of their code, serve only for the other sweep points. Each setting runs as a transient of its own from its own operating point, so that no simulated time is spent while the bias settles after a step. The stage tuning bench keeps this form.

Width restorer
~~~~~~~~~~~~~~

Each stage ends in a latchless width restorer, so that width errors of the units cannot build up over the stages and neighbouring pulses cannot merge, however long the column. It trims first and stretches second, both with starved delays on VBN and VBP:

* The trim passes the input AND NOT a delayed copy of it. The delay passes a rising edge after about 2 ns and resets as soon as its input falls, so a pulse leaves the trim at most about 2 ns wide and the trim is ready again soon after its input falls.
* The stretch is a falling-edge hold like H1, which passes the rising edge at once and holds the falling edge until the pulse is w_line (about 4 ns on the drawn stage at mid TUNE) wide. A hold only delays a falling edge, so no gap can open inside a pulse.

A pulse at least as wide as the trim leaves at w_line, and a narrower one leaves as one shorter pulse, never as two pieces.

The restorer must meet these requirements:

* Two pulses whose leading edges are 5.5 ns apart leave as two pulses with both leading edges within 50 ps of where one pulse alone leaves (case S1 of ``doc/design_review.rst``). This happens at τd = 25 ns and τg = 19.5 ns, when a pulse injected in stage 1 (w_inj = 4 ns) and the pulse from stage 0 enter stage 1's line 5.5 ns apart. A stretch ahead of the trim would merge them and drop the second, and at spacings of 6.5 to 10 ns delay its leading edge by up to 3.5 ns.
* A 1.5 ns pulse leaves as one pulse, and exactly one pulse leaves the stage at the longest code (DSEL = 7) and at both TUNE ends (S3).
* Its recovery time t_rec, from the input falling to the point where a new leading edge passes within 50 ps, is measured and enters the window rule (Frame timing).

Only the leading edge carries timing, and it passes the restorer through two gates (the trim and the hold). The restorer recovers once the hold node has recharged, so its recovery is a spacing of leading edges at LO, about the trim delay and twice the hold time, whatever the width of the first pulse. t_rec after a pulse of width w at LO is that spacing less w, and at least the trim's reset, some 0.1 ns. ``tb/recovery.py`` estimates the spacing in closed form from the sizes and the wiring of the two nodes.

The restorer's MIMs are 2.5 um a side, because the drawn stage adds some 10 fF of wiring to each of its two nodes, and with 3 um MIMs w_line reached 6.5 ns at ss_hot with the bias cell's current, past the pulse row's ratio of 2 for a 3 ns input. On the extracted stage (``doc/stage.rst``, run RX7) inputs of 3 ns and more leave at w_line within 0.8%, and exactly one pulse leaves at code 7 at both current ends at tt, ss_hot and ff_cold with the bench bias. With the bias cell's lower current at ss_hot the bench's 3.5 ns input at code 7 and the low current dies in the line (run RX8), although the restorer's own output at that setting is wider. w_line is 3.54 to 4.41 ns, the recovery spacing 4.9 to 5.6 ns at tt and 5.4 to 6.8 ns at ss_hot, so t_rec after a 4 ns pulse is at most 1.0 ns at tt and 2.2 ns at ss_hot, and after the wider injected pulse of the drawn stage it is the trim's reset. The first two requirements are missed, in the line ahead of the restorer. The 1.5 ns gap of the 5.5 ns pair and a 1.5 ns pulse both die in the line at all three corners, and at tt code 5 at the high current, the fastest setting near 25 ns, still closes gaps of 1.75 ns (run RX3). Meeting S1 would take a line of faster units, and a new line layout. The window rule instead keeps the gap that the stage passes, and the rows ``restorer_pair_ps`` and ``restorer_narrow_pulses`` stay listed misses. On one extracted stage with the bench's ideal bias (run RX7 of ``doc/stage.rst``), the two pulses of a pair also move each other by up to about 100 ps at any gap through the bias lines, so the 50 ps of S1 depends on the bias as well.

Bias cell
---------

``towl_bias`` makes a current I0 that holds τd across temperature. The part of τd that follows 1/I is close to M C VDD / (2 I), so I0 is made of a PTAT part (a pnp_05v5 pair at 1:8 with res_xhigh_po) and a CTAT part (VBE across res_xhigh_po). The sizing engine chooses their ratio from the kit so that the unit delay at tt is the same at -40 and 125 C, which trims out the temperature law of the fixed part a and of the line mirror as well. The core runs from VHV with g5v0d10v5 devices, because a pfet_01v8 diode and a VBE do not fit in 1.62 V. A start-up path leaves the zero-current state at every corner and supply ramp.

A fixed copy of I0 sets the nfet diode current at TUNE = 0, and a degenerated pfet pair steers a second copy onto it as TUNE rises above VDD / 2, so the line current runs from about 0.6 to 1.4 of its value at mid TUNE. The diodes are stacks of 14 copies of the unit's starving devices in series, which mirror the line current at about 18:1 over every corner. A level shifter turns ARM into VQ on the VHV rail. ``doc/bias.rst`` gives the devices and the figures.

VBN and VBP are shared by all stages, so their noise below about 1/(N τd) is common to the stages that a pulse crosses and adds linearly. The bias devices are sized for low 1/f and thermal noise by their current and area, not by decoupling alone, so that the common part stays under 13 ps per stage.

The line, the front end and the logic draw no static current with ARM high or low, so the idle current of the column is that of the bias cell alone. Its budget is 10 uA.

Timing and decode
-----------------

A pulse injected in stage j at TOA(j) after GATE rises leaves the column at::

   t_out(j) = TOA(j) + t_inj + (N - j) τd + t_buf

where t_inj runs from the avalanche to node X and t_buf is the output buffer delay. The decoder assigns each pulse to slot k = N - j by its time after GATE and reports an empty slot as a stage that did not fire. Under the window rule, pulses of different stages never share a slot or touch. The slot guard time t_guard = τd - τg separates the last pulse of one slot from the first of the next, at least 11.4 ns at ss_hot under the window rule (Frame timing).

A change δ of τd moves the pulse of stage j by (N - j) δ. A 3% change, within the drift row, moves stage 0 of an 8-stage column by 6 ns into the slot of stage 1, where it decodes as a valid time in the wrong pixel, and at 16 stages 1.5% is enough. The decoder therefore does not use a fixed τd:

* LINE_IN carries a calibration pulse between frames. Its transit through the column is N τd + t_buf, and the decoder uses the τd measured from it.
* τd may move by at most t_guard / N between calibrations. With the 11.4 ns that the window rule leaves at ss_hot this is 1.43 ns at N = 8 and 0.71 ns at N = 16.

A pulse's exit time also depends on the other pulses in flight, through the shared bias lines, and the lone calibration pulse does not remove this error, so the stage and the bias cell as built miss the worst-TOA row.

A SPAD can fire twice in one window. With a dead time of 40.6 ns (RC = 17.6 ns) the cathode is back above 2.2 V 18 ns after a photon at Ve = 2.8 V, so a second photon or an afterpulse injects a second pulse into the same slot. The decoder keeps the first pulse of each slot and ignores later ones, so each stage is single-hit within a window, as is the in-pixel converter of "BCD SPAD imager with reconfigurable macropixels for photon counting, timing and coincidence detection" (slide "TDC architecture").

The streak camera paper gives the uncertainty law::

   σ²(TOA(j)) = (N - j - 1) σ²(τd) + σ²(SPAD) + σ²(INJ)

(text with Fig. 21.8.1). With its measured 44.5, 64 and 60.4 ps (text and Fig. 21.8.7) it gives about 147 ps at j = 0 and 88 ps at j = 7 for N = 8. The law treats stage delays as independent. In Towl a pulse also passes its own stage, and the bias lines are shared, so the column follows::

   σ²(TOA(j)) = (N - j) σ²(τd,local) + (N - j)² σ²(τd,bias) + σ²(SPAD) + σ²(INJ)

where τd,local is the jitter of the stage's own devices and τd,bias the part from the shared bias lines. Both laws are coded and tested.

Specification
-------------

The rows below are locked in ``signoff/towl.limits.toml``. Each must hold at every corner on the extracted netlists, with VHV = 3.3 V and Ve = 2.8 V. Rows that depend on temperature, VDD or Ve add those sweeps at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Corner
     - Temperature
     - VDD
     - Models
   * - tt
     - 27 C
     - 1.80 V
     - typical
   * - ss_hot
     - 125 C
     - 1.62 V
     - ss, high R and C
   * - ff_cold
     - -40 C
     - 1.98 V
     - ff, low R and C
   * - sf_cold
     - -40 C
     - 1.62 V
     - sf
   * - fs_hot
     - 125 C
     - 1.98 V
     - fs

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 14 24

   * - Row
     - Figure
     - Limit
     - Cell
     - Sweep
   * - τd tuning, fast end
     - tuning.fastest_ns
     - at most 20
     - towl_stage
     - -40 and 125 C, 1.62 and 1.98 V
   * - τd tuning, slow end
     - tuning.slowest_ns
     - at least 30
     - towl_stage
     - as above
   * - τd tuning, no gap
     - tuning.overlap_ns
     - at least 0
     - towl_stage
     - as above
   * - Pulse preservation
     - pulse.width_ratio
     - 0.5 to 2.0
     - towl_column8
     -
   * - Dead time
     - deadtime.dead_ns
     - 30 to 55
     - towl_stage
     - Ve 2.3 and 3.3 V
   * - Avalanche to node X
     - inject.aval_to_x_ns
     - at most 2
     - towl_stage
     - Ve 2.3 and 3.3 V
   * - Gate off, line excursion
     - gateoff.line_swing_pct
     - at most 10
     - towl_stage
     - Ve 3.3 V
   * - Gate off, pulses
     - gateoff.pulses
     - 0
     - towl_stage
     - Ve 3.3 V
   * - Stage mismatch
     - mismatch.td_ns
     - σ/mean at most 0.03, 40 samples
     - towl_stage
     - tt
   * - Idle current (stretch)
     - idle.column_ua
     - at most 20
     - towl_column8
     -
   * - Stage jitter (stretch)
     - jitter.stage_rms_ps
     - at most 40
     - towl_stage
     -
   * - Worst TOA σ (stretch)
     - toa.worst_sigma_ps
     - at most 150
     - towl_column8
     -
   * - τd drift (stretch)
     - drift.td_drift_pct
     - at most 3
     - towl_stage
     - -40 to 125 C

The benches measure the rows as follows:

* Tuning sets each DSEL code at both ends of TUNE, in the form of the line bench (all eight codes at mid TUNE per corner, each from VIN to VOUT in a transient of its own, tap-node readings only for the other points). tuning.overlap_ns is the least, over neighbouring codes, of the slow end of the shorter code less the fast end of the longer.
* Pulse preservation drives LINE_IN with a 3 ns pulse at the setting nearest τd = 25 ns and compares the widths at OUT and LINE_IN at VDD/2.
* Dead time runs from the avalanche until the cathode is within 10% of Ve of VHV. The bench runs at least 150 ns past the avalanche, so a dead time up to 2.7 times the limit still gives a number.
* Avalanche to node X runs from the switch closing to X falling through VDD/2, with GATE and ARM high.
* Gate off holds GATE low and ARM high and fires the SPAD at Ve = 3.3 V for a full cathode swing. It reports the largest excursion of X and VOUT from rest and the VDD/2 crossings at VOUT.
* Mismatch uses the fixed tt code for 25 ns and the real bias cell, so that column-wide bias errors count too.
* Idle current is the column supply current (VDD and VHV together) with GATE low, the larger of ARM low and ARM high.
* Worst TOA σ comes from the column law, fed per corner by the local stage jitter, the shared bias part measured on the column's bias lines and the SPAD model's jitter. The law is checked once, at tt, against a transient-noise run of the whole column at the worst position.

The project adds these tests to the locked rows:

* Two pulses, from stage 0 at TOA 0 and from stage 1 at the largest allowed τg, leave columns of 8 and 16 stages as two pulses at least 1.5 ns apart, at tt, ss_hot and ff_cold with TUNE at both ends.
* A photon swept in 0.25 ns steps across GATE rise and GATE fall gives either no pulse or one full pulse at VOUT, and none for photons earlier than the sensing delay before GATE.
* ARM falling 5 ns before GATE falls, with no photon, gives no pulse. ARM rising 1.5 dead times before GATE at Ve = 2.3 V and ss_hot leaves a photon at GATE + 1 ns detected.
* The stage restorer passes two pulses 5.5 ns apart with both leading edges intact, and gives exactly one pulse at DSEL = 7 and both TUNE ends.
* A column bench runs two frames at the least GATE period of the frame timing rules, and both decode without mixing.
* A decode test with two photons in one stage within one window reports the first.

The characterisation sweep (tt, ss, ff, sf and fs at -40, 27 and 125 C, VDD 1.62 and 1.98 V, Ve 2.3 and 3.3 V) runs the same benches through ``signoff sim`` from a Makefile target, and the datasheet table names its run.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Budget
   * - τd range
     - The corner spread of τd at a fixed code is -34% to +44% (R ±15%, MIM ±14%, VDD ±10% on the 1/I part), so the tt range must span 13 to 45.5 ns with all neighbouring pairs of codes overlapping.
   * - Pulse width
     - Restored to w_line in each stage, so the output width is w_line within ±30% at every corner. The units need only keep a pulse above the trim width (about 2 ns) within one stage.
   * - Dead time
     - RQ spreads 1.35:1 over the resistor corners. With MQ's share and the cathode capacitance this is about 1.5:1 against the 1.83:1 window, centred at 40.6 ns. The sizing engine asserts the worst ratio before any layout.
   * - Avalanche to X
     - Cathode 0.2 ns, sensing inverter 0.5 ns, level shifter 0.5 ns, pulse former 0.3 ns and node X 0.3 ns, 1.8 ns in all at ss_hot and Ve = 2.3 V.
   * - Mismatch
     - Each unit has its own starving devices, so unit mismatch averages over some 46 units. Mirror, pnp and resistor mismatch of the bias cell must stay under 2% of τd.
   * - Idle current
     - Bias cell 10 uA, leakage of 8 stages at 125 C under 5 uA, no quench current while clamped.
   * - Jitter
     - Local part 20 ps a stage (46 units at 3 ps). Shared bias part under 13 ps a stage, adding linearly. Injection under 30 ps. With the SPAD model's 64 ps the worst position gives sqrt(8 x 20² + (8 x 13)² + 64² + 30²) = 138 ps.
   * - CI time
     - A full ``signoff run`` within 40 minutes on 2 cores, one thread per ngspice run. Before more units are drawn, one extracted tuning run and one column-length pulse run are timed and multiplied by the run count of the lock (about 125 runs).

Simulation budget
~~~~~~~~~~~~~~~~~

The table below is written by ``tb/budget.py`` (``make budget RUN=NAME``) from the signoff build folder of one clean-clone CI run, run C14 at commit 55587e8, and names that run. It gives every bench and fault with its runs and ngspice's own time for each. ngspice measures that time by the clock, so a run's time equals its CPU time only where it had a core to itself. In C11 and C14 every core of the machine was busy (C10 and C15 ran beside them), and a tuning run that took 44 s of CPU time on a machine with a load of about 5 took 76 s there (run CT4 of ``doc/stage.rst``), so the figures run up to 1.7 times above the CPU time of a quieter machine.

``.ci/run`` was timed twice on clean clones of a20a72d with an empty HOME, both started at once on this 8-core machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - CPU time (user and system)
     - Verdict
   * - C10
     - ``taskset -c 0,1``
     - 69 min 29 s
     - 134 min
     - SIGNOFF FAIL, from ``noise_unit_variance`` at sf_cold (24.6%), a trnoise draw, since made a stretch row (``doc/noise.rst``)
   * - C11
     - ``taskset -c 2-7``, six cores
     - 35 min 36 s
     - 143 min
     - exit 0, SIGNOFF OPEN
   * - C12
     - ``taskset -c 0,1``, at ce7ae12
     - 68 min 17 s
     - 130 min
     - exit 0, SIGNOFF OPEN
   * - C14
     - ``taskset -c 2-7``, at 55587e8
     - 37 min 11 s
     - 143 min
     - exit 0, SIGNOFF OPEN
   * - C15
     - ``taskset -c 0,1``, at 55587e8
     - 74 min 50 s
     - 144 min
     - exit 0, SIGNOFF OPEN
   * - C22
     - ``taskset -c 2-7``, at dbe4285, the stage drawn
     - 14 min 5 s
     - 66 min
     - exit 0, SIGNOFF OPEN
   * - C23
     - ``taskset -c 0,1``, at dbe4285, the stage drawn
     - 34 min 6 s
     - 65 min
     - exit 0, SIGNOFF OPEN

C10 shared the machine with C11 for its first 36 minutes and ran alone after that. It misses the goal of 45 minutes on two cores by 24.5 minutes and the 60 minutes that CI may take by 9.5 minutes. It spent about 3 minutes before the spec group (builds, cargo test, pytest, the guard-ring check, drc, lvs and pex), 59 minutes in the spec group and 7 minutes in the faults. C12 ran the same code on cores 0 and 1 with the machine otherwise idle for its first 35 minutes, and beside the clean-clone run C13 on cores 2 to 7 after that, and took 68 minutes 17 seconds, so CI on two cores stays above 60 minutes. The commits after ce7ae12 halve the record of the unit noise case, whose rows are now stretch rows (run U10 of ``doc/noise.rst``), and end the drift runs at 105 ns (run D10 of ``doc/stage.rst``), which saves some 300 s of CPU time, about 2.5 minutes on two cores, not enough. Against the reference run R0 of 1447296 (26541 s of ngspice time, on a machine carrying 15 to 18 runs on 8 cores), the benches now take 7873 s in C11. The tuning benches went to transients of their own for each setting (``doc/stage.rst``, ``doc/line.rst``), the short decks took KLU where it gave the same printed figures (``doc/line.rst``, Solver), the mismatch deck ends at 45 ns, and the photon sweep, the restorer and the start-up bench were shortened (``doc/frontend.rst``, ``doc/stage.rst``, ``doc/bias.rst``). What remains is led by the transient-noise benches, 2590 s of C11's 7873 s, which keep their records until their method is repaired with the bias cell (``doc/noise.rst``), and by the stage tuning bench, 1521 s, whose eleven operating points cost about a third of each run. The stage and the column will add their own runs on top. C14 and C15 ran at once on clean clones of 55587e8, which adds the guarded level shifter, the K allowance and a photon sweep that runs to 70 ns (about 50 s more a corner, ``doc/frontend.rst``). Their benches took 7747 s of ngspice time in C14 against 7873 s in C11, and C15 took 74 minutes 50 seconds on two cores with C14 on the other six for its first 37 minutes, 6.5 minutes more than C12, so CI on two cores is still over 60 minutes. A budget under 45 minutes on two cores needs the noise records shortened once the method holds (``noise_bias`` alone is 1145 s), one operating point for each TUNE level of the tuning bench, and fault runs that share the machine with the spec group rather than following it one simulation at a time (356 s in C11).

.. include:: budget_table.rst

``doc/budget.rst`` counts every run of the lock with the stage drawn and estimates the wall time of a whole run on eight and on two cores from timed runs of each bench on the extracted stage (``tb/estimate.py``, ``make estimate``). Its estimate E1 counts 163 bench runs in the spec group and 20 in the faults, against the some 125 runs of the CI-time budget above, and gives some 42 minutes on eight cores and 103 on two. The page also gives the KLU checks of the extracted stage decks and what a run on two cores within 60 minutes would need. C22 and C23 ran at once on clean clones of dbe4285, with the stage drawn, on six and on two cores. C23 took 34 minutes 6 seconds on two cores, within the 60 minutes of CI, and its runs took about half the time of those that E1 was timed from, for a reason not isolated (``doc/budget.rst``, Two cores).

Software
--------

::

   Cargo.toml, src/   the towl crate and its command line
     pdk/             sky130 layers, rules and device names
     sizing/          delay, dead time, sensing threshold and uncertainty law
     netlist/         SPICE writer for unit, line, front end, stage, bias, column
     layout/          shapes, device generators, leaf cells, tiler
     views/           LEF, xschem symbol, Verilog column
   tb/                ngspice benches, the SPAD model, Python post-processing
   checks/            layout checks in KLayout Python (guard rings) and the bent-resistor check
   signoff/           towl.toml, the locked towl.limits.toml, pending
   tests/             Rust and pytest tests, cases/, fixtures/, faults/
   doc/               design review, line figures, datasheet, this manual
   Makefile, README.md, .ci/run

The sizing engine computes device sizes from equations whose kit parameters a characterisation script extracts from ngspice. The netlister and the layout generators read the same sizes. ``make`` builds the 8-stage column (netlists, GDS and views) from the default configuration, ``make test`` runs cargo test, pytest, the builds and ``signoff run signoff/towl.toml`` and prints ``signoff/pending``, and ``.ci/run`` installs what it needs and calls ``make test``.

Device generators cover nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, res_xhigh_po, cap_mim_m3_1 and pnp_05v5, and tap rings. Each HV device group sits in its own guard ring, an n+ ring tied to its own n-well's supply around the HV PMOS (VHV for MQ and the sensing PMOS, VDD for the level-shifter PMOS) and a p+ ring on VSS around the HV NMOS. ``checks/guard_rings.py`` proves that each HV device is enclosed by a closed, contacted ring of the right type.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Fault
     - Planted as
     - Must fail
   * - Quench pfet W cut to a quarter
     - patch to the sizing of MQ
     - spec:dead_time
   * - GATE device tied on
     - patch that ties the pulse former's GATE input to VDD in netlist and layout
     - spec:gate_off_pulses
   * - Opened pull-down via
     - patch that drops one via of the pull-down stack
     - lvs
   * - Removed HV guard ring
     - patch that omits one ring
     - the guard-ring check
   * - Tiler reverses stage order
     - patch to the tiler
     - the time-of-arrival decode test

Risks
-----

Simulation time limits CI. The 8-stage column holds some 60 units a stage and the lock implies about 125 runs, so bench forms must be short and their cost measured before units are multiplied.

The tuning span depends on how much of the stage delay follows the bias current. The line alone meets the 1.4:1 need at ss_hot, but node X and the restorer add delay that TUNE moves less. If the stage falls short, the taps must move closer or TUNE must move more current.

The dead time depends on the resistor corner spread, on the cathode capacitance of the SPAD model and on the 25 fF allowance of the K connection. A different SPAD or a heavier connection needs the quench resistor resized.

The window rule and the frame period depend on the line's critical gap and the restorer's recovery, which are measured at code 4 and mid TUNE only. Two pulses in one line move each other through the shared bias lines, and the bias cell's filter will change that coupling.

Order of work
-------------

#. The delay unit and the tapped line (``towl_line``), drawn, netlisted and signed off in CI, with the locked limits, the pending list and the design review table.
#. The sizing engine, the SPAD model, the front end and the stage as netlists (node X and the width restorer included), and the stage benches run on the schematic at every corner.
#. The bias cell, the noise study (trnoise sources sized from .noise and checked on a static case), jitter and the uncertainty law.
#. HV devices, guard rings and their check, the front end and the whole stage drawn, with the first four faults.
#. The bias cell drawn, the tiler for 4, 8 and 16 stages, the column benches (pulse, idle, two pulses, two frames, worst TOA σ) and the tiler fault with the decode test.
#. Views (symbol, LEF, Verilog column with its decoder and τd calibration), the characterisation sweep and the datasheet.
#. Later work adds the per-pixel counter with its shadow-latch readout chain and an on-chip delay calibration loop.
