Front end layout
================

``towl_frontend`` is drawn by towl from the same netlist that LVS compares it with. The layout generator reads the device lines of the front end's subcircuit as ``towl netlist towl_frontend`` writes them, so every size drawn is a size of the schematic, and a device that has no place in the layout stops the build. The circuit and its sizes are described in ``doc/architecture.rst`` (Front end) and ``doc/stage.rst``.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Devices
     - Model
     - Size (um)
     - Tile
   * - RQ
     - res_xhigh_po_0p69
     - 0.69 x 21.72
     - straight resistor
   * - MQ, SP
     - pfet_g5v0d10v5
     - W 1.68, L 2.61 and W 3.7, L 0.5
     - n-well and n+ ring on VHV
   * - MCL, SN, LN, LG
     - nfet_g5v0d10v5
     - W 0.42, 0.42, 1.68 and 3.36, L 0.5
     - p+ ring on VSS
   * - LP
     - pfet_g5v0d10v5
     - W 0.42, L 0.5
     - n-well and n+ ring on VDD
   * - CL, SL, GI, GN, TI, OSS, OSR (inverters and NORs)
     - nfet_01v8, pfet_01v8
     - W 0.84 and 1.68, L 0.15
     - one thin tile each
   * - SLK (keeper on SLG)
     - pfet_01v8
     - W 0.42, L 0.15
     - thin tile
   * - MG (three-input NAND)
     - nfet_01v8, pfet_01v8
     - W 0.84 and 0.84, L 0.15
     - one thin tile each
   * - PD (P driver)
     - nfet_01v8, pfet_01v8
     - W 0.84 and 1.68, L 0.15
     - one thin tile each
   * - H1 (hold)
     - pfet_01v8 on VBP, switches, output inverter, MIM
     - W 6 (two fingers), L 0.35; W 1.5 and 0.84; W 0.42 and 0.84; 2 x 2
     - thin tiles and a MIM tile
   * - OSD (one-shot delay)
     - nfet_01v8 on VBN, switches, output inverter, MIM
     - W 0.75, L 0.35; W 1.5 and 0.84; W 0.42 and 0.84; 4.5 x 4.5
     - thin tiles and a MIM tile
   * - MPD
     - nfet_01v8
     - W 1, L 0.15
     - thin tile
   * - R_PD
     - res_high_po_0p35
     - 0.35 x 1.7
     - straight resistor

Plan
----

The cell is one row of tiles under a routing channel. Each tile holds one device, one guard-ringed group of thick-oxide devices, one resistor or one capacitor, together with its own implants, wells and taps, and brings every terminal up to its top edge as a met1 stub. The router places the tiles side by side with their top edges on one line and joins each net on a met2 track in the channel above. Nets that do not overlap share a track. Each via is a single cut, so one missing via opens the connection it makes.

From left to right the row holds:

1. RQ, straight, 21.72 um of res_xhigh_po_0p69.
2. The thick-oxide groups: MQ and SP in an n-well on VHV, MCL, SN, LN and LG in a p+ ring on VSS, and LP in an n-well on VDD.
3. The thin gates in signal order: CL, SL, GI, GN, H1, MG, TI, the one-shot latch (OSS, OSR), the P driver and the one-shot delay. Each gate's nfets come first and its pfets follow, and a starved delay's MIM sits beside its own devices.
4. MPD and R_PD. The pull-down path runs from MPD's drain contact row through one mcon and one via1 to the XD track and through one via1 and one mcon down to R_PD's head, each cut alone in its column.

Every thin tile carries its own piece of rail band (tap, contacts and a met1 rail on VSS or VDD) and brings a source on that rail up as a pin, so every band is tied to its supply track. Runs of nfets and pfets are 0.4 um apart, which keeps the implants of neighbouring bands apart at their corners (psd.2, nsd.2).

The ports leave on met2 at the right edge (GATE, ARM, VQ, VBN, VBP, P, X, VDD, VHV, VSS), which faces node X and the line when the stage places the front end beside the line. K is brought up through via2 and via3 to a met4 pad beside its first pin, where the SPAD array above connects. The connection from this pad to the SPAD may load K with at most 25 fF (``k_load_ff``), the largest K load that the column accepts, and the sizing engine counts the whole of it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Width (um)
     - Height (um)
   * - RQ tile
     - 27.20
     - 2.11
   * - MQ and SP on VHV, with ring and halo
     - 10.60
     - 10.09
   * - MCL, SN, LN and LG on VSS, with ring and halo
     - 8.58
     - 6.95
   * - LP on VDD, with ring and halo
     - 7.11
     - 6.81
   * - thin device tiles (each)
     - 1.85 to 4.43
     - 3.05
   * - H1 and one-shot MIM tiles
     - 4.18, 6.68
     - 5.28, 7.78
   * - R_PD tile
     - 7.10
     - 2.11
   * - thin gates, MIMs, MPD and R_PD together
     - 134.1
     - 

   * - whole cell (drawn shapes)
     - 187.05
     - 15.14

The cell covers 2831.9 um², the ``towl_frontend.area_um2`` figure of run G5. The tile widths come from towl's row plan. With RQ at 26.39 um and LP at 4.45 um, before the guard LG and the keeper, the cell covered 3003.8 um² in F1. The halos of the thick-oxide groups are empty, so the lowest drawn shape lies 2 um above the row's lowest tile edge.

The inverters and two-input gates of the front end are 0.84 and 1.68 um wide (``stage.frontend_logic``), twice the size the restorer uses. Every net of the row crosses some tracks and stubs, about 10 to 19 fF of wiring per logic node after extraction, and at the minimum size of 0.42 and 0.84 um the extracted avalanche-to-X delay reached 2.04 ns at ss_hot (probe run P2), over the 2 ns of the row.

Device generators
-----------------

Thick-oxide devices
~~~~~~~~~~~~~~~~~~~

``src/layout/hv.rs`` draws nfet_g5v0d10v5 and pfet_g5v0d10v5 in groups of one polarity, each group inside one guard ring. Gates stand vertically with the gate contact above the diffusion. A source on the ring's net runs down on li into the ring, and gate and drain leave as pins. The ring is 0.41 um of tap under 0.33 um of li, strapped on li only, with a cut on every corner and cuts at most 0.5 um apart centre to centre. Its net leaves as one more pin from its upper left corner.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Rule
     - Value (um)
     - Name
   * - gate length, at least
     - 0.50
     - poly.13
   * - transistor width, at least
     - 0.42
     - diff/tap.2
   * - MV diffusion width, at least
     - 0.29
     - diff/tap.14
   * - MV diffusion spacing
     - 0.30
     - diff/tap.15a
   * - MV n+ diffusion to p+ tap
     - 0.37
     - diff/tap.15b
   * - p+ diffusion to n+ tap
     - 0.27
     - diff/tap.3
   * - n-well enclosure of MV p+ diffusion and of MV n+ tap
     - 0.33
     - diff/tap.17, diff/tap.19
   * - hvi enclosure of MV diffusion and tap
     - 0.18
     - diff/tap.22
   * - hvi width and spacing
     - 0.60, 0.70
     - hvi.1, hvi.2a
   * - HV n-well to any n-well on another net
     - 2.00
     - nwell.8
   * - MV diffusion to a thin n-well
     - 0.825
     - hvi.5 + nsd/psd.5 (Magic)
   * - contact to gate
     - 0.055
     - licon.11
   * - gate contact to diffusion and to the ring tap
     - 0.235
     - licon.9 + psd.5a
   * - diffusion past the gate, at least
     - 0.25
     - poly.7

hvi is drawn equal to the n-well in the pfet groups, because the KLayout deck requires an HV n-well inside hvi (nwell.9). The halo inside a group's tile is 2.0 um for the pfet groups (nwell.8, against a neighbour whose n-well reaches the shared edge) and 0.70 um for the nfet group (hvi.2a). Most of the MV rules exist only in Magic's deck.

Poly resistors
~~~~~~~~~~~~~~

``src/layout/resistor.rs`` draws res_high_po_0p35 (under rpm) and res_xhigh_po_0p69 (under urpm) straight, bent once into an L or twice into a U, each head a single 0.19 x 2.0 um contact slot. Magic counts a corner square as half a square, so each bend is drawn 0.5 w longer on the centre line, and the straight, L and U forms of RQ all extract at their drawn length (26.39 um in F1, and 21.8 um for the straight form in run A2 and the L form in run A6).

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Rule
     - Value (um)
     - Name
   * - body width
     - 0.35, 0.69
     - the kit's widths
   * - contact slot
     - 0.19 x 2.0
     - licon.1b, licon.1c
   * - poly enclosure of the slot
     - 0.08
     - Magic xpc contact rule
   * - rpm or urpm enclosure of poly
     - 0.20
     - rpm.3
   * - rpm or urpm width and spacing
     - 1.27, 0.84
     - rpm.1a, rpm.2
   * - psdm and npc enclosure of poly
     - 0.11, 0.095
     - Magic basePSDM and NPC rules
   * - resistor to diffusion
     - 0.48
     - poly.9
   * - resistor to MV n+ device
     - 0.585
     - rpm.3 + rpm.9 + hvntm.3

``checks/resistor_check.py`` computes RQ's resistance from the W and L that Magic extracts from ``towl_test_rq`` (RQ bent once), with the kit's res_xhigh_po equation at tt, and compares it with the resistance that the sizing engine asked for. The extracted length is exact, and the resistance reads 68767 Ohm against 68650 Ohm (+0.17%, run A6), inside the 1% of the check. The difference is the kit fit against the model equation.

Test cells
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Cell
     - Content
     - Area (um²)
   * - ``towl_test_hvn``
     - MCL, SN, LN and LG in their p+ ring
     - 72.58
   * - ``towl_test_hvp``
     - the VHV group and the VDD group side by side
     - 173.49
   * - ``towl_test_rpd``
     - R_PD straight
     - 10.58
   * - ``towl_test_rq``
     - RQ bent once
     - 200.39

The thick-oxide test cells take their groups from the front end's netlist and join them with the same router as the front end, each port on its own track. Each test cell is clean in drc, lvs and pex in ``signoff run`` (F1, and G5 with the guarded shifter and MQ and RQ at their present lengths), and the areas are its ``CELL.area_um2`` figures of G5. ``towl_test_hvp``, ``towl_test_rpd`` and ``towl_test_rq`` hold no substrate tap, so Magic ties their substrate through ``untied_substrate``.

Guard rings
-----------

``checks/guard_rings.py`` (``doc/guard_rings.rst``) judges every thick-oxide transistor of a drawn cell against R10. ``make guard-rings`` runs it on every cell of ``towl cells --drawn`` whose netlist holds a g5v0d10v5 device, and ``make test`` calls it before ``signoff run``. On ``towl_frontend`` it finds MQ and SP in an n+ ring on VHV, LP in an n+ ring on VDD and MCL, SN, LN and LG in a p+ ring on VSS, with contact gaps of at most 0.325 um, and passes with 7 devices.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Caught by
   * - ``pulldown_via_open``
     - drops the via1 between MPD's drain stub and the XD track
     - ``lvs:towl_frontend``: the layout has an extra net on MPD's drain and another on R_PD's end
   * - ``guard_ring_removed``
     - leaves out the tap of LP's ring
     - the guard-ring check: ``XLP ring none ... FAIL: no closed n+ tap ring``

Extracted figures
-----------------

The benches ``fe_deadtime`` and ``fe_inject`` (``tb/frontend_deadtime.sp``, ``tb/frontend_inject.sp``) run the front end alone with the stimulus and measures of the stage benches. VBN and VBP come from ``towl_bench_bias`` at the nominal current, VQ is held at 0 V as the bias cell holds it while ARM is high, and node X carries the load it has in the stage (the NOR pull-up and the line driver, ``towl_bench_xload``, written by towl from the stage's sizes). Their rows ``frontend_dead_time`` and ``frontend_aval_to_x`` hold the front end to the limits of the locked stage rows ``dead_time`` and ``aval_to_x`` on its extracted netlist.

Every SPAD of these benches carries the 25 fF allowance for the K connection (``doc/sizing.rst``) on K, and the sizing engine counts it together with the front end's own wiring, 8.64 fF on K and 5.45 fF on KQ, each net's parasitic capacitance summed over ``cells.spice`` of run G4. The extracted columns below come from run G5 (``signoff run`` at commit 7ccb8fe, with the guarded level shifter) and the schematic columns from the stage's own ``deadtime`` and ``inject`` benches of the same run, whose bias comes from the bias cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ve (V)
     - dead time, predicted (ns)
     - dead time, extracted (ns)
     - dead time, stage schematic (ns)
     - avalanche to X, extracted (ns)
     - avalanche to X, stage schematic (ns)
   * - tt
     - 2.3
     - 40.88
     - 41.22
     - 38.76
     - 1.247
     - 0.474
   * - tt
     - 3.3
     - 40.88
     - 41.90
     - 39.35
     - 1.127
     - 0.407
   * - ss_hot
     - 2.3
     - 49.16
     - 49.67
     - 46.79
     - 1.735
     - 0.612
   * - ss_hot
     - 3.3
     - 49.16
     - 50.48
     - 47.59
     - 1.609
     - 0.549
   * - ff_cold
     - 2.3
     - 33.57
     - 33.89
     - 31.95
     - 0.945
     - 0.387
   * - ff_cold
     - 3.3
     - 33.57
     - 34.41
     - 32.35
     - 0.837
     - 0.325
   * - sf_cold
     - 2.3
     - 38.93
     - 39.30
     - 36.94
     - 1.406
     - 0.520
   * - sf_cold
     - 3.3
     - 38.93
     - 39.72
     - 37.36
     - 1.266
     - 0.440
   * - fs_hot
     - 2.3
     - 43.40
     - 44.09
     - 41.46
     - 1.263
     - 0.474
   * - fs_hot
     - 3.3
     - 43.40
     - 44.77
     - 42.05
     - 1.162
     - 0.424

Both rows are met at every corner and Ve. The extracted dead time runs from 33.89 to 50.48 ns against the window of 30 to 55 ns, so the least margin is 3.89 ns at ff_cold and Ve = 2.3 V and 4.52 ns at ss_hot and Ve = 3.3 V. Its geometric centre is 41.4 ns, against the 40.6 ns that the engine aims at over its 45 corners. The prediction has no excess bias in it, and the extracted figures lie 0.3 to 0.7 ns above it at Ve = 2.3 V and 0.8 to 1.4 ns above it at Ve = 3.3 V. In F1, before the allowance and the wiring were counted, the extracted dead time ran from 35.71 to 53.23 ns and was centred at 43.6 ns, so ss_hot at Ve = 3.3 V kept 1.8 ns of margin. At the engine's 0.31 ns per fF for that corner and those sizes, some 6 fF more on K would have used it up. The schematic stage carries the allowance but not the wiring, and the extracted dead time is about 6% longer than it. With RQ at 21.8 um and the first level shifter the extracted dead time ran from 33.82 to 50.37 ns (run A2).

With RQ at 21.8 um and the first level shifter, at ss_hot and Ve = 3.3 V, the extracted front end reached 54.91 ns with 42 fF on K in place of 25 fF and 55.17 ns with 43 fF (runs A7 and A7b, ``--at k_load=...``), so its limit lies between 42 and 43 fF. The sizing engine gives 48.1 fF for the same sizes, because its slowest corner is 1.2 ns shorter than the extracted one at Ve = 3.3 V.

The avalanche-to-X delay is 0.84 to 1.73 ns against 0.32 to 0.61 ns on the schematic: every gate of the path from S to P drives 7 to 20 fF of row wiring (315.5 fF in all, the ``towl_frontend.wiring_fF`` figure of F1). The worst figure is 1.735 ns at ss_hot and Ve = 2.3 V, against 1.731 ns in F1. The guard LG adds a series device to the shifter's falling edge and the avalanche discharges 25 fF more on K, and LN's 1.68 um take most of that back (1.715 ns in the probe LS6, without the allowance). Nothing of the stage or the bias cell is in the extracted figures.

The injected pulse at X is 4.82 (ff_cold) to 6.31 ns (ss_hot) wide at Ve = 2.3 V in G5, as in F1, against about 4 ns on the schematic, because the one-shot's starved delay charges its 4.5 x 4.5 um MIM together with some 11 fF of wiring and the latch gates load their own nets. No row holds w_inj, but the restorer and the window rule of the column use it, and the window rule takes the width of the extracted stage, 3.98 to 6.86 ns at Ve = 2.3 V (run C19 of ``doc/stage.rst``).

The photon sweep (``tb/frontend_photon.sp``, stretch row ``photon_bad_cases``, ``doc/stage.rst``) also runs on the extracted front end, one for each photon time in one transient. In F1 its ff_cold run stopped at 4.5 ns with "Timestep too small" on a SPAD's switch, because the trapezoidal rule stalls there on the extracted netlist. Integrated by Gear it then stalled on the GATE edge, which 59 front ends load through an ideal source. With Gear, KLU and GATE driven through 10 Ohm, the sweep gives no bad case at tt, ss_hot and ff_cold in 254, 240 and 305 s (run PH4), where the trapezoidal runs of F1 took 678 s at tt. Node X of each front end in the sweep now carries the stage's whole load, the NOR pull-up and the line driver (``towl_bench_xload``) in place of the NOR alone, and the sweep again gives no bad case at the three corners, with the device-voltage figures of C6 within 2 mV (run PH5).

Photon times
~~~~~~~~~~~~

The sweep places its photons 0.25 ns apart from 2 ns before to 1 ns after each GATE edge, and 1 ns apart from 6 to 3 ns before it, 17 photons for each edge. Together with the photon well inside the window, 35 front ends run in one transient. The 0.25 ns times from 5.75 to 2.25 ns ahead of either edge (``r01`` to ``r15`` and ``f01`` to ``f15``, less ``r04``, ``r08``, ``r12`` and their ``f`` twins) were left out after the full sweep of run R0, in which every one of them gave the outcome of its neighbours at tt, ss_hot and ff_cold. No photon of the rise sweep ahead of GATE injects, every photon of the fall sweep that far ahead gives one pulse within 0.05 ns of the full width, and none of the left-out front ends holds a worst device voltage. The outcome changes between 0.27 and 0.02 ns before GATE rises at all three corners, and before GATE falls between 1.27 and 1.02 ns at ss_hot, 1.02 and 0.77 ns at tt and 0.77 and 0.52 ns at ff_cold, so every change lies inside the 0.25 ns span. A front end keeps the tag of its time on the 0.25 ns grid (``xfe_f21`` is 0.75 ns before GATE falls). GATE is driven from an ideal source with a 0.1 ns edge through 10 Ohm times 59 over 35, 16.9 Ohm, so that it keeps the edge that the 59 front ends gave it. With 10 Ohm it crossed VDD/2 8 ps earlier and moved the last injecting photon to 1.012 ns before GATE falls at tt (run P10). The figures at the opening of the window hold for this edge, and a slower GATE edge opens the window later (``doc/architecture.rst``, Frame timing).

Side by side, the 59 front ends of run R0 and the 35 of run P11 give the same outcome for every photon time that both simulate, at all three corners, and neither has a bad case:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - sensing delay (ns)
     - earliest and latest injecting photon (ns from its GATE edge)
     - width of P (ns)
     - thin oxide (V)
     - thick oxide, gate (V)
     - thick oxide, drain to source (V)
     - run time (s)
   * - tt
     - R0
     - 0.628
     - -0.02, -1.02
     - 5.558 to 5.607
     - 2.14383
     - 3.31504
     - 3.47007
     - 920
   * - tt
     - P11
     - 0.628
     - -0.02, -1.02
     - 5.558 to 5.607
     - 2.14382
     - 3.31504
     - 3.47007
     - 164
   * - ss_hot
     - R0
     - 0.788
     - -0.02, -1.27
     - 6.260 to 6.307
     - 2.01092
     - 3.32138
     - 3.49330
     - 839
   * - ss_hot
     - P11
     - 0.788
     - -0.02, -1.27
     - 6.257 to 6.307
     - 2.01045
     - 3.32138
     - 3.49330
     - 97
   * - ff_cold
     - R0
     - 0.521
     - -0.02, -0.77
     - 4.759 to 4.809
     - 2.44856
     - 3.31135
     - 3.43936
     - 1136
   * - ff_cold
     - P11
     - 0.521
     - -0.02, -0.77
     - 4.750 to 4.806
     - 2.44856
     - 3.31135
     - 3.43936
     - 137

A width of P moves by at most 9.4 ps, for the fall photons 6 to 3 ns ahead of GATE at ff_cold, which is 0.2% of the width against the 30% of a runt. The worst device voltages stay within 0.5 mV, on the same devices or, for the gate oxide, on the neighbouring front end at the same voltage. The run times of R0 are those of its log files, three sweeps at once with a load of 16 to 18 on the 8 cores, because the deck then ended without ngspice's time. P11's are ngspice's "Total elapsed time", at a load of 14 to 15. Side by side at tt, the 59 front ends took 337 s and the 35 took 150 s of wall time, 320 and 142 s of CPU (run P13), so the sweep costs 0.45 of what it did. Steps of at most 100 ps in place of 50 ps moved the sensing delay at ff_cold by 0.4 ps and the least width by 8 ps and were not faster (run P12), so the step stays at 50 ps. The trapezoidal rule still stops the 35 front ends at ff_cold, at 8.7 ns with "Timestep too small" on the switch of a SPAD (run P14), so the sweep keeps Gear.

Device voltages
---------------

``tb/voltages.py`` runs after each front-end bench and after the photon sweep. It judges every instance of ``towl_frontend`` in the deck (``xdut`` in the front-end benches, the 35 front ends ``xfe_r00`` to ``xfe_ref`` in the sweep). The bench writes every node voltage of the transient (``wrdata voltages.txt all``), and the script maps each device terminal of the extracted cell to its vector and reports the figures below over the whole transient. Each figure is followed by a comment line (``# FIGURE worst:``) that names the device, its terminals, their nets and the time of the peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - Devices
     - Terminal pairs
     - Limit (V)
   * - ``thin_oxide_peak_v``
     - nfet and pfet 01v8, 01v8_lvt, 01v8_hvt
     - gate to source, drain and body
     - 1.98
   * - ``thin_vds_peak_v``
     - nfet and pfet 01v8, 01v8_lvt, 01v8_hvt
     - drain to source, drain to body, source to body
     - 1.98
   * - ``thin_peak_v``
     - nfet and pfet 01v8, 01v8_lvt, 01v8_hvt
     - any two terminals, the larger of the two figures above
     - not judged
   * - ``hv_oxide_peak_v``
     - g5v0d10v5
     - gate to source, drain and body
     - 5.5
   * - ``hv_vds_peak_v``
     - g5v0d10v5
     - drain to source
     - 10.5

The two thin figures tell a stress across a gate oxide from one across the diffusions, such as a floating node of a series stack. ``thin_peak_v`` is the single thin figure of the runs before the split (F1, C6, V1 and the probes), and it is printed so that those runs still compare. Samples are ngspice's own time points. The sweep saves no device internal nodes (``.save nointernals``) and writes node voltages alone (``wrdata voltages.txt allv``), because the full set (``all``) holds 4.8 times as many vectors in the injection bench. Its file holds 1304 vectors at 1547 time points (36 MB at tt, run P11), and the script takes a few seconds on it.

Level shifter and the thin gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

S rises from 0 to 3.3 V within some 0.2 ns on every avalanche and couples through the overlap capacitance of the devices whose gates it drives. In the first drawn front end LN and LP drove SLB directly, the gate of the thin inverter that gives SL, and SLB rose to about VDD + 0.4 V after extraction for some 60 ps (2.371 V at fs_hot and Ve = 3.3 V in run V2, case T3 of ``doc/design_review.rst``). Narrower shifter devices lowered the peak only a little on the schematic (probe P5), and a thick-oxide inverter after SLB moved the stress to SL, which then undershot by some 0.2 V (probe P6).

The thin inverter now takes its input from SLG. LN pulls SLG down through the guard LG, an nfet_g5v0d10v5 of W 3.36 um whose gate is on VDD, so LN's drain SLB can pass VDD while LG is off and SLG stays below it. LP restores SLG after the avalanche at the least width, because its gate is on S and its drain on SLG, and the keeper SLK (pfet_01v8, W 0.42, L 0.15, gate on SL) holds SLG at VDD while S rises. The sizes were chosen on the extracted front end in the probe runs below, with the shifter's sizes set through an override of the netlist writer that was not committed. Each row gives ``fe_inject`` at tt and fs_hot with Ve = 3.3 V (the thin figure over any two terminals) and the avalanche-to-X delay at ss_hot with Ve = 2.3 V:

.. list-table::
   :header-rows: 1

   * - Run
     - LN, LG, LP W (um)
     - SLG held by
     - thin, tt (V)
     - thin, fs_hot (V)
     - avalanche to X, ss_hot (ns)
   * - V2
     - 0.42, none, 4.45 (LP on SLB)
     - LP
     - 2.166
     - 2.371
     - 1.731
   * - LS1
     - 0.42, 0.84, 4.45 (LP on SLB)
     - keeper W 0.42, L 1
     - 1.949
     - 2.081
     - 2.456
   * - LS2
     - 0.42, 0.84, 4.45
     - LP
     - 2.221
     - 2.424
     - 2.500
   * - LS3
     - 0.84, 1.68, 0.42
     - LP
     - 1.995
     - 2.189
     - 1.764
   * - LS4
     - 1.68, 3.36, 0.42
     - LP
     - 1.951
     - 2.146
     - 1.579
   * - LS5
     - as LS4, thick-only nets on tracks of their own
     - LP
     - 1.983
     - 2.178
     - 1.617
   * - LS6
     - 1.68, 3.36, 0.42
     - LP and keeper W 0.42, L 0.15
     - 1.948
     - 2.082
     - 1.715

In LS1 the guard passed SLB's level to SLG with the keeper fighting LG at every avalanche, and avalanche to X missed its 2 ns. In LS2 LP's 4.45 um drain on SLG coupled S onto the thin gate directly. From LS3 on the peak on SLG comes mostly from the 0.95 fF of wiring between the S and SLG nets in the routing channel. Moving that capacitor to VSS in a copy of LS4's extracted netlist at tt took SLG out of the worst devices there. LS5 moved the nets whose pins all lie on thick-oxide devices (S, SLB and KQ) to tracks of their own above the channel, a free track away, but their longer met1 stubs then ran beside SLG's and raised the coupling to 1.16 fF, so the router was left as it was. The keeper of LS6 takes a third off SLG's overshoot (0.10 against 0.15 V past VDD at tt), costs 0.14 ns of avalanche to X against LS4 and is the design. Swapping the inputs of the OSR latch gate, to lower PQ's dip below ground, raised the thin peak at tt to 2.024 V (probe LS7) and was not kept.

Figures
~~~~~~~

The table gives the worst of both benches and both Ve at each corner of run G5 (``signoff run`` on the guarded shifter, with the K allowance and the sizes of ``doc/sizing.rst``), and the oxide figure of V2 before the guard.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - thin, gate oxide, V2 (V)
     - thin, gate oxide (V)
     - thin, diffusions (V)
     - thick, gate (V)
     - thick, drain to source (V)
   * - tt
     - 1.8
     - 2.166
     - 1.949
     - 1.949
     - 3.306
     - 3.529
   * - ss_hot
     - 1.62
     - 2.011
     - 1.755
     - 1.755
     - 3.302
     - 3.563
   * - ff_cold
     - 1.98
     - 2.310
     - 2.113
     - 2.113
     - 3.308
     - 3.491
   * - sf_cold
     - 1.62
     - 1.935
     - 1.835
     - 1.835
     - 3.308
     - 3.528
   * - fs_hot
     - 1.98
     - 2.371
     - 2.081
     - 2.081
     - 3.302
     - 3.528

At every corner the worst thin device is now a gate on PQ, the output of the one-shot latch, which dips by 0.10 to 0.22 V below ground when PQB falls and sets the latch (XOSSP2 gate to body, and XOSRP2 drain to body). SLG rises by at most 102 mV past VDD (ss_hot, Ve = 3.3 V, run G3), against 391 mV on SLB in V2, and SLB itself, which only thick-oxide terminals see, stays below 1.76 V. The thin rows are met at tt, ss_hot and sf_cold for both benches and both Ve, and these gate CI (``frontend_thin_v_deadtime``, ``frontend_thin_v_inject``, ``frontend_thin_vds_v_deadtime``, ``frontend_thin_vds_v_inject``). The thick-oxide devices stay far inside their ratings: the gate sees at most VHV, and drain to source at most 3.56 V.

At ff_cold and fs_hot VDD is 1.98 V, the limit itself, so a row there passes only if no node of the row ever leaves the rails. Every inverting gate moves its output against its input for a moment before it switches, by the share of its own gate-drain capacitance in the output node's capacitance, and in V2 59 pairs of nets on thin devices exceeded 1.98 V in ``fe_inject`` at fs_hot and Ve = 3.3 V, 45 of them by more than 10 mV: PQ, GNS, TB, H1_A and PR past their rails when their inputs switch, GB and TB on the bench's 0.1 ns GATE edge, and XD at MPD's drain when P rises. Holding every one of these nodes inside its rails would need gates whose outputs stay put while their inputs switch, which no CMOS gate gives, so the points at 1.98 V are stretch rows of their own (``frontend_thin_v_deadtime_top`` and the three like it) and listed misses, at 2.113 V at worst (ff_cold, Ve = 2.3 V, PQ), against 2.371 V in V2.

Photon sweep
~~~~~~~~~~~~

In the photon sweep at Ve = 2.8 V the thin figures are these. V3 (ff_cold) and V4 (tt and ss_hot) ran the first shifter with the transient ending at 42 ns, G5 the guarded shifter with the same end, and PH70 G5's decks run on to 70 ns, as ``tb/gen_photon.py`` now writes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - gate oxide, V3 and V4 (V)
     - diffusions, V3 and V4 (V)
     - gate oxide, G5 and PH70 (V)
     - diffusions, G5 (V)
     - diffusions, PH70 (V)
   * - tt
     - 2.144
     - 1.959
     - 1.960
     - 1.960
     - 2.216
   * - ss_hot
     - 2.010
     - 1.761
     - 1.756
     - 1.756
     - 1.977
   * - ff_cold
     - 2.275
     - 2.449
     - 2.126
     - 2.126
     - 2.447

Before the guard the gate-oxide worst was at every corner the thin inverter after SLB. With the guard it is a gate on PQ (XOSSP2, gate to body) at tt and ff_cold and a gate on TB at ss_hot, all within a few hundred picoseconds of GATE's edges. The gate-oxide row ``photon_thin_v`` is met at tt and ss_hot, where it gates, and ``photon_thin_v_top`` is missed at ff_cold.

The diffusion worst of V3 at ff_cold was the middle device of MG's series stack in ``xfe_f21``, which the single figure of earlier runs gave as a thin-oxide peak of 2.45 V. After a photon late in the window, GATE and H1 have fallen and the stack's three nfets are off, so MG_1 and MG_2 float. H1's fall takes them to about -0.11 V, and SL's fall at the end of the dead time, coupled through the gate of XMGN2, whose drain and source are both on the floating nodes, takes them to about -0.46 V while TB stays at VDD. With the guarded shifter and the K allowance SL falls after 42 ns at every corner, so G5's sweep ended before the event and showed none of it. Run on to 70 ns (PH70) the same stack gives 2.216 V from TB to MG_1 at tt (``xfe_f23`` at 47.80 ns), 1.977 V at ss_hot (``xfe_f21`` at 54.38 ns) and 2.447 V at ff_cold (``xfe_f22`` at 42.96 ns). This is a voltage across an off device, not across an oxide, but it is over the 1.98 V of the diffusion figure. Every order of the stack leaves one input whose device has both terminals on floating nodes when it falls last, and which input falls last depends on when the photon came, so the sweep now runs to 70 ns and ``photon_thin_vds_v`` stays a stretch row that prints the miss. The dead-time bench, where GATE stays low while SL falls, gives at most 1.852 V at tt for the same figure.

The thick-oxide figures are at most 3.32 V across a gate and 3.54 V from drain to source (``photon_hv_oxide_v``, ``photon_hv_vds_v``). The first run of the script on the sweep (V1, at tt only) gave 2.138, 3.316 and 3.470 V.

The sweep gives no bad case at the three corners in G5 and PH70, with the earliest and latest injecting photons of P11 at each corner (0.02 ns before GATE rises, and 1.02, 1.27 and 0.77 ns before it falls at tt, ss_hot and ff_cold). The sensing delay is 0.601, 0.797 and 0.479 ns and the width of P 5.560 to 5.612, 6.257 to 6.320 and 4.750 to 4.808 ns. With the K allowance the bench SPAD's latch first stalled the sweep at tt and ss_hot with "Timestep too small" (run G3), and steps of at most 20 or 30 ps did not cure it at every corner (runs PH20 and PH30). The 70 ns transient takes 186 to 195 s of ngspice against 131 to 144 s (PH70 and G5). The bench SPAD's switch now follows the latch's 1 ps delayed copy rather than the latch itself, which ran at tt and ss_hot (run PH40) and at every corner in G5.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - C6
     - ``bash .ci/run`` on a clean clone at commit 797781e, with an empty HOME: exit 0 after 43 min 24 s on 8 cores (243 CPU minutes), SIGNOFF OPEN, faults 5 of 5; every front-end figure of F1 again to the printed digit
   * - F1
     - ``signoff run signoff/towl.toml`` at commit 5667094: drc, lvs and pex of every drawn cell, every spec row, and the faults (``gate_tied_on`` did not apply in F1 and was mended at db53635)
   * - A0
     - ``signoff sim signoff/towl.toml fe_deadtime`` at commit 2d61610, before the K allowance: F1's dead times again to the printed digit, and the wiring on K and KQ at the old sizes
   * - A2
     - ``signoff sim signoff/towl.toml fe_deadtime`` and ``fe_inject`` at every locked corner and both Ve, on the tree of commit 75ce7af (MQ L 2.62 um, RQ 21.8 um, 25 fF on each bench SPAD's K)
   * - A3
     - ``signoff sim signoff/towl.toml deadtime --schematic`` and ``inject --schematic`` at every locked corner and both Ve, on the same tree
   * - A4
     - ``signoff sim signoff/towl.toml deadtime --schematic --corner tt`` on a copy of the tree of 75ce7af with ``tests/faults/quench_quarter.patch`` applied: 68.66 and 73.55 ns at Ve = 2.3 and 3.3 V, so the ``dead_time`` row fails
   * - A5
     - ``signoff sim signoff/towl.toml gateoff --schematic`` at every locked corner on the same tree: no pulse, swing at most 0.00025% of VDD
   * - A6
     - ``signoff extract signoff/towl.toml towl_test_rq`` and ``checks/resistor_check.py`` on the build of 75ce7af
   * - A8
     - ``signoff run signoff/towl.toml --only drc,lvs`` on the build of 75ce7af: both pass on every drawn cell
   * - A7, A7b
     - ``signoff sim signoff/towl.toml fe_deadtime --corner ss_hot --at k_load=43f`` and ``k_load=42f`` on the same tree
   * - P1
     - ``signoff sim signoff/towl.toml fe_inject`` and ``fe_deadtime`` at every corner on the first drawn row (commit dbede2a: devices grouped by polarity, ports and K run to the right edge, front-end logic at 0.42 and 0.84 um): avalanche to X up to 2.95 ns and dead time up to 56.76 ns, both over their limits
   * - P2
     - ``fe_inject`` at ss_hot on the row of commit d71d725 with the front-end logic at 0.42 and 0.84 um: avalanche to X 2.04 ns
   * - P3
     - as P2 with a track pitch of 0.6 um: 2.12 ns, so the pitch stayed at 0.4 um
   * - PH4
     - ``signoff sim signoff/towl.toml photon`` at tt, ss_hot and ff_cold on the extracted front end, with the deck of f90e726 (Gear, KLU and a 10 Ohm GATE driver) on the tree of db53635
   * - PH5
     - ``signoff sim signoff/towl.toml photon`` at tt, ss_hot and ff_cold after the sweep took ``towl_bench_xload`` for node X
   * - P5
     - ``fe_inject --schematic`` at tt, fs_hot and ss_hot at commit 5667094 with LP and LN edited in the netlist
   * - P6
     - ``fe_inject --schematic`` at tt, fs_hot and ss_hot at commit 2f5f577 with the SL inverter edited to g5v0d10v5 devices (W 0.42 and 1.26, L 0.5)
   * - R0
     - ``signoff run signoff/towl.toml`` at commit 1447296, the sweep of 59 front ends; its photon runs are the reference for P10 to P13
   * - P10
     - ``signoff sim signoff/towl.toml photon --corner tt,ss_hot`` with the 35 front ends and GATE still driven through 10 Ohm
   * - P11
     - ``signoff sim signoff/towl.toml photon`` at tt, ss_hot and ff_cold with the deck that ``tb/gen_photon.py`` now writes (35 front ends, GATE through 16.9 Ohm)
   * - P12
     - as P11 at ff_cold, with ``.tran 50p {end} 0 100p``
   * - P13
     - ngspice on P11's tt run folder, once with the deck of commit 1447296 and once with the present deck, side by side
   * - P14
     - ngspice on P11's ff_cold run folder with the present deck and ``.options klu`` alone, so the trapezoidal rule
   * - V1
     - ``signoff sim signoff/towl.toml photon --corner tt`` with ``tb/voltages.py`` after the sweep, 579 s, on the deck of 59fdb91, which still integrated by the trapezoidal rule with an ideal GATE source
   * - V2
     - ``signoff sim signoff/towl.toml fe_inject fe_deadtime --out build/sim_v1 -j 2`` at every corner and both Ve, with the split thin figures of ``tb/voltages.py``, at commit 0385b92
   * - V3
     - ``signoff sim signoff/towl.toml photon --corner ff_cold --out build/sim_v2 -j 1`` at commit 0385b92, 148 s of ngspice
   * - V4
     - ``signoff sim signoff/towl.toml photon --corner tt,ss_hot --out build/sim_v3 -j 2`` at commit 3999b5b, which has the script of 0385b92, 144 and 133 s of ngspice
   * - LS1 to LS7
     - ``signoff sim signoff/towl.toml fe_inject`` at tt, ss_hot, fs_hot and ff_cold (LS1 at every corner) on the extracted front end, with the shifter's sizes and the keeper set through an override of the netlist writer that was not committed, on the tree of commit 2d61610 with the guard added; LS5 with a router that gave the thick-only nets tracks of their own (not committed)
   * - G3
     - ``signoff run signoff/towl.toml`` at commit cd116f8 (the guarded shifter, the K allowance, K's wiring at 8.64 fF) under ``taskset -c 2-7``: drc, lvs and pex clean, faults 5 of 5, and the photon sweep stopped at tt and ss_hot with "Timestep too small" on a bench SPAD's latch
   * - G4
     - ``signoff sim signoff/towl.toml fe_deadtime --corner tt --at ve=2.3`` on the guarded shifter, for the wiring on K and KQ in its ``cells.spice``
   * - G5
     - ``signoff run signoff/towl.toml`` at commit 7ccb8fe (the bench SPAD's switch on the latch's delayed copy) under ``taskset -c 2-7``
   * - PH20, PH30
     - ngspice on G3's photon folders with ``.tran 50p {end} 0 20p`` (ss_hot and ff_cold) and ``0 30p`` (tt and ss_hot): the ss_hot run at 20 ps and the tt run at 30 ps stopped on the SPAD latch again
   * - PH40
     - ngspice on G3's photon folders at tt and ss_hot with the SPAD's switch on the latch's delayed copy, with smoothed latch logic, and with both: every run finished
   * - PH70
     - ngspice on G5's photon folders with the transient run on to 70 ns at tt, ss_hot and ff_cold, as ``tb/gen_photon.py`` now writes it
