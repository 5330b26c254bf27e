Guard-ring check
================

Every thick-oxide transistor sits in its own guard ring. An HV PMOS has a ring of n+ tap in its n-well, tied to the supply of that well (VHV for MQ and the sensing PMOS, VDD for the level-shifter PMOS), and an HV NMOS has a ring of p+ tap on VSS (R10 of ``doc/design_review.rst``). ``checks/guard_rings.py`` reads a cell's GDS and its SPICE netlist and judges each thick-oxide transistor of the flattened top cell against the rules below::

   python3 checks/guard_rings.py LAYOUT.gds NETLIST.spice [--cell TOP]

The script runs under the project's venv, which sees the machine's KLayout Python module. The netlist must contain a subcircuit named like the top cell, and subcircuits that it instantiates from the same file are flattened into it, their nets renamed to the nets they are wired to.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 6 22 72

   * - No.
     - Rule
     - Definition
   * - 1
     - Device
     - A gate is poly and diff under hvi. It is a pfet where the gate lies under psdm inside nwell and an nfet where it lies under nsdm outside nwell. W is half the length of the gate edges shared with the source and drain, and L is the gate area divided by W. A gate of either other kind, or with other than two source and drain sides, fails.
   * - 2
     - Ring
     - The device's diffusion lies in a hole of one merged polygon of the right tap: n+ tap (tap under nsdm inside nwell) for a pfet and p+ tap (tap under psdm outside nwell) for an nfet. A ring of the other tap counts as no ring. Where rings of the right tap are nested, the innermost is judged.
   * - 3
     - Contacts
     - The licon cuts inside the ring leave no gap wider than 0.34 um (licon.1 plus licon.2), measured edge to edge along the ring's centre line and around its corners. A ring without contacts fails.
   * - 4
     - Net
     - The ring's net, traced from the tap through licon, li and the metals and vias up to met5, carries exactly one label, and that label is the device's body net in the netlist for a pfet and VSS for an nfet. Texts on the label (NN/5), pin (NN/16) and drawing (NN/20) purposes of li and met1 to met5 name the shape below them. An unlabelled ring net fails.
   * - 5
     - Count
     - The layout holds as many thick-oxide devices of each polarity, W and L as the netlist, a netlist device counting as nf times m fingers of W / nf.

A layout device matches the netlist devices of its polarity whose W per finger and L lie within 1% of its own. Where several match, their body nets must agree, else the device fails as ambiguous. The layers are those of ``src/pdk/layers.rs``, together with hvi (75/20), via4 (71/44) and met5 (72/20).

Output
------

The script prints one line per layout device, ordered by position from left to right, and then one line for each size whose count differs from the netlist's. The last line is the verdict.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Content
   * - index
     - device number in the listing
   * - polarity, W, L
     - as measured (um)
   * - at (x, y)
     - centre of the gate (um)
   * - names
     - matching netlist devices, with the instance path for nested subcircuits
   * - ring
     - ``n+``, ``p+``, ``none``, or the other tap marked ``(wrong)``
   * - net
     - label of the ring net, ``?`` when unlabelled
   * - gap
     - largest contact gap along the ring (um)
   * - verdict
     - ``pass``, or ``FAIL:`` and each reason

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Exit status
     - Meaning
   * - 0
     - ``guard rings: PASS (N devices)``
   * - 1
     - ``guard rings: FAIL (K of N devices)``, with the count problem named where the counts differ
   * - 2
     - ``guard rings: ERROR (...)``: an input is missing, unreadable or garbled, the cell or its subcircuit is missing, or a netlist line cannot be parsed

A cell without thick-oxide devices in either file passes with N = 0, which is the case for ``towl_line`` and ``towl_delay_unit``. A layout without any where the netlist has some fails.

Limits
------

Contact gaps are measured around rectangular holes only, so a ring whose hole has another shape fails with its gaps unmeasured. A contact in the outer part of a corner square, beyond the centre line, covers only the corner point. Netlist devices of equal size on different bodies cannot be told apart by size, so they fail as ambiguous wherever they are drawn. The bias cell's degenerated pair MTA and MTB (pfet W 4 L 2, bodies S1 and S2) is such a case.
