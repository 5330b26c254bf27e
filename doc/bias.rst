Bias cell
=========

``towl_bias`` makes the line bias VBN and VBP for every stage of a column and the quench gate VQ. Its core is a current I0 made of a PTAT part and a CTAT part, whose ratio is chosen by the sizing engine so that the stage delay, not I0, stays flat over temperature. TUNE steers part of a mirrored copy of I0 onto the nfet diode, and stacks of the unit's own starving devices turn the diode current into VBN and VBP. Towl writes the cell as a netlist from ``config/default.toml`` and the kit (``doc/sizing.rst``). It is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - TUNE
     - fine delay, 0 V for the slowest and VDD for the fastest setting, VDD / 2 in the middle
   * - ARM
     - VQ follows it inverted on the VHV rail
   * - VBN, VBP
     - gates of every starving nfet and pfet of the column
   * - VQ
     - quench gate of every front end, at VSS while ARM is high and at VHV while ARM is low
   * - VDD, VHV, VSS
     - supplies

Core
----

The core runs from VHV with g5v0d10v5 devices. On VDD it cannot work: a pfet_01v8 diode needs some 1.2 V of VSG at half a microampere, and with VBE of up to 0.79 V at -40 C the stack does not fit in 1.62 V.

Q1 is one pnp_05v5 (W3p40L3p40) and Q2 eight of them in parallel, each with its base and collector on VSS. MN1 and MN2 carry equal currents set by the pfet mirror MP3 and MP4, so the emitter of Q1 and the top of R1 sit at the same voltage and R1 carries VT ln 8. MN6 runs at MN1's current density, so it puts Q1's VBE across R2, and MP7 takes that CTAT current. I0 is the sum of the two, and every copy of the core is a pair of pfets, one on each gate line, so that it carries I0 and its temperature law.

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 32

   * - Device
     - Model
     - Size (um)
     - Role
   * - Q1, Q2
     - pnp_05v5_W3p40L3p40
     - 1 and 8
     - VBE and ΔVBE
   * - R1, R2
     - res_xhigh_po_0p69
     - 0.69 x 91.6, 0.69 x 561.4
     - PTAT (288 kOhm) and CTAT (1.77 MOhm)
   * - MN1, MN2
     - nfet_g5v0d10v5
     - W 8, L 4
     - PTAT loop
   * - MN6
     - nfet_g5v0d10v5
     - W 15.43, L 4
     - CTAT follower at MN1's current density
   * - MP3, MP4, MP7
     - pfet_g5v0d10v5
     - W 1, L 8
     - core mirrors, strong inversion
   * - MS1 to MS3
     - g5v0d10v5
     - W 0.42, L 4 and 20
     - start-up
   * - RF2, RF7, CF2, CF7
     - res_xhigh_po_0p69, cap_mim_m3_1
     - 0.69 x 317.5, 4 x 4
     - 1 MOhm and 32 fF on each gate line of the copies
   * - MF2, MF7
     - pfet_g5v0d10v5
     - 3 pairs of W 1, L 8
     - fixed part of the nfet diode current
   * - MT2, MT7
     - pfet_g5v0d10v5
     - 4 pairs of W 1, L 8
     - tail of the TUNE pair
   * - MTA, MTB, RS1, RS2
     - pfet_g5v0d10v5, res_xhigh_po_0p69
     - W 4, L 2; 0.69 x 72.7
     - TUNE pair, wells on their own sources, 229 kOhm degeneration each
   * - RD1, RD2, CD
     - res_xhigh_po_0p69, cap_mim_m3_1
     - 0.69 x 635.1, 10 x 10
     - reference at VDD / 2
   * - DN, DR, DP
     - nfet_01v8, pfet_01v8
     - 14 in series each, W 3 L 0.35 and W 6 L 0.35 (2 fingers)
     - line diodes
   * - MA1 to MA4, MQN, MQP
     - g5v0d10v5, and one thin inverter
     - W 1 and 0.42, L 0.5 and 1; W 1 and 2, L 0.5
     - ARM up-shifter and VQ driver

The start-up holds MS1 on while N1, the gate of MN1, is low, so that MS1 pulls the mirror gate N2 down and the core cannot rest at zero current. MS3, on N1, turns MS1 off against the long pull-up MS2 once the core runs. The copies sit behind an RC on each gate line. A larger capacitor (10 x 10 um) held the core below its current for more than 10 us after a 1 us supply ramp, so the capacitor was cut to 4 x 4 um.

Every copy is a whole copy of MP3 or MP7. A three-finger pfet of three times the width carried 2.66 times the current of one finger at the same gate voltage, because it falls into another model bin, so the netlist writes separate devices. The layout must keep them as separate devices of the same size.

Line diodes
-----------

The unit's starving devices are W 3 um and W 6 um at L 0.35 um and carry 49 uA at mid TUNE. A diode of the same geometry would draw the same 49 uA, and a narrow or long diode mirrors badly: a W 0.42, L 0.7 nfet gave ratios from 8.5 to 11.9 at tt, ss_hot and ff_cold. A stack of 14 copies of the starving device in series is a faithful long device, whose mirror ratio (17.3 to 18.7 for the nfet, 18.0 to 19.3 for the pfet, ``config/kit.toml``) moves by little over the corners. DN is the nfet stack on VBN. DR, a copy of DN, draws the same current from DP, the pfet stack on VBP.

TUNE
----

The tail of four copies feeds a pfet pair with degeneration. MTB, on the reference at VDD / 2, passes its share of the tail to VBN, and MTA, on TUNE, passes the rest to VSS. The fixed part of three copies sets the current at TUNE = 0, and the whole tail is added at TUNE = VDD. The pair's wells sit on their own sources, and the pair works from 0 V to VDD at either supply, because its sources sit above 2 V.

The bias lines settle slowly after a TUNE step. In a probe with one stage on the lines at tt (a scratch deck that is not committed), the pfet side was within 1.5% 200 ns after a step from VDD to VDD / 2, and 4.5% short 200 ns after a step from 0 to VDD. A column of eight loads the lines about eight times as much. TUNE is a setting for a frame. The tuning bench gives each TUNE value a transient of its own from its operating point, because 400 ns after a step the lines were still 1.5 mV from it (run BS1 of ``doc/stage.rst``).

ARM and VQ
----------

A thin inverter makes ARMB, and two nfet_g5v0d10v5 pull one side of a cross-coupled pfet_g5v0d10v5 pair low. An inverter on VHV drives VQ from that latch, so the quench switches of all stages are on while ARM is high and off while it is low (R5). The shifter draws no static current in either state.

Sizing
------

The sizing engine (``src/sizing/bias.rs``) sizes the cell from the kit:

* The nfet diode current at mid TUNE is the nominal line current over the kit's mirror ratio at tt.
* The core current is the fixed part of that current over three copies, and the tail is the nearest whole number of copies to the rest of the TUNE span.
* The PTAT share is found by bisection so that the unit delay t_u = a(T) + b(T) / I(T) is the same at -40 and 125 C at tt, with a and b from the line fit at those temperatures and I(T) following the core and the stack mirror's own temperature figure. Q1's VBE is taken at its own PTAT current.
* R1 is VT ln 8 over the PTAT current and R2 Q1's VBE over the CTAT current, at 27 C.

The engine refuses a stack length that the kit was not measured with, and a delay law that no share between 0.05 and 0.95 can hold. ``tests/bias.rs`` checks the share against a hand calculation on round kit figures, R1 and R2 by hand, the copy counts, and both refusals.

Figures
-------

The figures below come from ``signoff sim`` on the schematic bias cell at commit 7e71e03: run B3 (``startup`` at every locked corner with ramps of 1 and 100 us), run D3 (``drift``) and run M3 (``mismatch``, 40 samples at tt). The start-up bench loads VBN and VBP with one idle ``towl_line`` on its own supply, ramps VDD, VHV and TUNE together, raises ARM 10 us after the ramp, and then steps TUNE to 0 and to VDD. I0 is read from the voltages across R1 and R2.

.. list-table::
   :header-rows: 1

   * - Corner
     - I0 (uA)
     - line current at mid TUNE (uA)
     - TUNE = 0 and VDD, over mid
     - I0 error from 2 us after a 1 us ramp (%)
     - idle, ARM low and high (uA)
     - one idle line's leakage (uA)
   * - tt
     - 0.552
     - 49.8
     - 0.617, 1.363
     - 0.40
     - 8.02, 8.02
     - 0.012
   * - ss_hot
     - 0.522
     - 41.8
     - 0.615, 1.370
     - 0.93
     - 6.82, 6.82
     - 0.18
   * - ff_cold
     - 0.573
     - 59.8
     - 0.622, 1.355
     - 0.13
     - 9.62, 9.62
     - 0.003
   * - sf_cold
     - 0.572
     - 49.7
     - 0.622, 1.359
     - 0.29
     - 8.01, 8.01
     - 0.0002
   * - fs_hot
     - 0.523
     - 49.3
     - 0.607, 1.372
     - 0.55
     - 7.98, 8.07
     - 4.11

After a 100 us ramp I0 is within 0.03% of its settled value 2 us after the ramp at every corner, so the stretch row ``bias_startup`` (at most 5%) is met at both ramps and ``bias_idle`` (at most 10 uA, the larger of ARM low and high) at 9.62 uA. The line current follows the resistor corner: it is 16% low at ss_hot and 20% high at ff_cold, where the low MIM corner also shortens the units, which is why TUNE reaches down to about 0.6.

The 100 us ramp is integrated with steps of at most 100 ns, a thousandth of the ramp, and the 1 us ramp with steps of at most 10 ns as before. Against 10 ns steps through the whole 100 us ramp (run R0) the figures of that ramp stay the same at every corner (run SU10). The I0 error moves by at most 0.0012 percentage points, which cannot flip the 5% row. Its largest departure lies at the start of the window, where ngspice's first point now comes later (2.05 in place of 2.005 us after the ramp at tt). The idle current stays the same to six digits and the TUNE ratios within 0.00001. The runs of the 1 us ramp give R0's figures to every digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - I0 error, 100 us ramp, R0 (%)
     - SU10 (%)
     - idle, R0 (uA)
     - SU10 (uA)
     - run time, R0 (s)
     - SU10 (s)
   * - tt
     - 0.0090
     - 0.0080
     - 8.020
     - 8.020
     - 544
     - 31
   * - ss_hot
     - 0.0205
     - 0.0200
     - 6.823
     - 6.823
     - 504
     - 37
   * - ff_cold
     - 0.0034
     - 0.0028
     - 9.622
     - 9.622
     - 414
     - 38
   * - sf_cold
     - 0.0085
     - 0.0075
     - 8.013
     - 8.013
     - 426
     - 35
   * - fs_hot
     - 0.0100
     - 0.0089
     - 8.073
     - 8.073
     - 417
     - 20

The run times are ngspice's "Total elapsed time" on a machine whose 8 cores carried a load of 14 to 18, and R0 ran in the busiest part of it. Side by side at tt the 100 us ramp took 182 s with 10 ns steps and 22 s with the new ones (run SU12), while the runs of the 1 us ramp cost what they did. KLU ran the ten runs of the bench in 324 s against 430 s side by side (runs SU11 and SU10) and gave the same figures for the 100 us ramp, but after the 1 us ramp it moved I0's error by up to 0.0008 percentage points, at ff_cold from 0.1249 to 0.1241%, which would print as 0.12 in place of 0.13. The bench keeps the default solver. Run R0 is ``signoff run signoff/towl.toml`` at commit 1447296, SU10 ``signoff sim signoff/towl.toml startup`` at every locked corner and both ramps with the present deck and the netlists of 1447296, SU11 the same with ``.options klu`` in the deck, and SU12 ngspice on SU10's run folder at tt and 100 us, once with the deck of 1447296 and once with the present one.

An idle line leaks 4.1 uA at fs_hot, 125 C, so eight stages would leak some 33 uA there, against the 5 uA that the budget allows for the stages and the 20 uA of the column's idle row. The leakage flows through the switch devices of the units that are off while their starving devices are on. It belongs to the column idle bench, which comes with the tiler.

Temperature drift
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - τd at 27 C (ns)
     - at -40 C (%)
     - at 125 C (%)
   * - tt
     - 20.27
     - +1.71
     - +0.71
   * - ss_hot
     - 28.71
     - +3.71
     - -3.30
   * - ff_cold
     - 14.80
     - -1.60
     - +5.16
   * - sf_cold
     - 20.90
     - +4.63
     - -3.35
   * - fs_hot
     - 20.48
     - -0.92
     - +4.37

The stretch row ``tau_drift`` (at most 3%) is met at tt and missed at the other corners, at worst 5.16% at ff_cold. The sign follows the supply: at 1.62 V (ss_hot, sf_cold) the stage is slower cold, and at 1.98 V (ff_cold, fs_hot) it is slower hot, while I0 does not depend on VDD. One PTAT share cannot hold both, and the tt share sits between them. Holding the row would need a supply term in the line current, which is left for a later issue.

Mismatch
~~~~~~~~

Over 40 samples at tt, with the bias cell's devices drawn with the stage's, σ/mean of τd is 0.0227 (run M3). The first core (W 4, L 4 nfets and pfets in weak inversion) gave 0.052, because the core current alone spread by 3.8%. Cores of W 16, L 8 and W 2, L 16 gave 0.0148, but the copies' gates then held I0 41% low 2 us after a 1 us ramp at sf_cold (run N3 at 5f9347b), and the nfets of W 8, L 4 with pfets of W 1, L 8 are the compromise for these two rows. The compromise costs noise: with the present cell the stage jitter from the bias lines is 68.2 ps at tt against 2.2 ps with the first cell (``doc/noise.rst``), so the core and copy area must grow again once the start-up copes with their gate load.
