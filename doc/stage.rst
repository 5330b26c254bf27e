Stage
=====

``towl_stage`` is one stage of the column: the front end ``towl_frontend``, node X, the line driver, ``towl_line`` and the width restorer. Towl writes both cells as netlists from ``config/default.toml`` and the sizing engine (``doc/sizing.rst``). Neither cell is drawn yet, so every figure on this page comes from the schematic netlists. The locked stage rows run on the schematic as their ``ROW/schematic`` items of ``signoff run``, and the project tests of the design review run as stretch rows, because a row of a cell without layout cannot gate until the layout exists.

Every bench biases the stage from ideal currents into diode devices sized like the starving devices (``towl_bench_bias``) and drives VQ from an ideal source, until ``towl_bias`` exists. The SPAD on K is the bench model of ``tb/spad.spice`` (150 fF, 20 V breakdown, a 500 Ohm avalanche switch that opens below 50 uA, anode at VHV - 20 V - Ve).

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
     - W 1.68, L 3.17
     - quench switch, gate on VQ, source and well on VHV
   * - RQ
     - res_xhigh_po_0p69
     - 0.69 x 26.39
     - MQ to K
   * - MCL
     - nfet_g5v0d10v5
     - W 0.42, L 0.5
     - clamp, gate on NOR(ARM, GATE)
   * - SN, SP
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - W 0.42 and 3.7, L 0.5
     - sensing inverter on VHV, K to S
   * - LN, LP
     - nfet_g5v0d10v5, pfet_g5v0d10v5
     - W 0.42 and 4.45, L 0.5
     - level shifter on VDD, S to SLB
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

The sizing engine sets MQ, RQ, MCL and the two HV inverters. The logic is sized in ``config/default.toml``. H1 is a starved inverter whose inner node falls at once through an nfet and rises through a pfet on VBP (W 6, L 0.35, two fingers) into a 2 x 2 um MIM, and an output inverter turns the ramp into an edge held for about 0.3 ns. T sets a latch of two NORs, and P is the latch output through an inverter of 0.84 and 1.68 um. The latch is reset by a starved rising-edge delay of P, whose inner node falls through an nfet on VBN (W 0.75, L 0.35) into a 4.5 x 4.5 um MIM, so P is w_inj wide from its own rising edge. Every starved delay follows the bias current as the line does.

Node X and the restorer
-----------------------

Node X is a NOR of VIN and P. Its VIN pull-down is an nfet of 0.84 um, and the P pull-down is MPD with R_PD in the front end. Two series pfets of 1.68 um pull X up. An inverter drives the line input LI.

The restorer takes the line output LO. The trim delay is a starved inverter whose inner node falls through an nfet on VBN (W 0.75, L 0.35) into a 3 x 3 um MIM and rises at once through a pfet, so its output D rises some 2 ns after LO and falls right after LO falls. R = LO and not D is a NOR of the inverted LO and D. The stretch is a hold like H1 on R, with a pfet of W 1.5 um on VBP, with a 3 x 3 um MIM and an output inverter of 0.84 and 1.68 um that drives VOUT. A leading edge passes the restorer through the NOR and the hold.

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
     - the slots of the line tuning bench (``doc/line.rst``) from VIN to VOUT, with the front end idle and clamped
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
     - one 3.5 ns pulse into VIN at the tt code for 25 ns and the nominal current
