Current mirrors
===============

rotip.mirror draws a current mirror from whole units of one hv device. Each branch is a drain net with 1 to 7 units, the units of all branches are interdigitated in one or two rows, and every row ends in a dummy finger tied to the source. An optional row above holds the cascodes of one or two branches and further devices such as a cascode bias diode. The mirror block signs off twenty cells drawn with it: NMOS and PMOS mirrors of every ratio from 1:1 to 1:7, plain, and cascoded at 1:1, 1:4 and 1:7, each inside its own ring.

Primitive
---------

``mirror(layout, device, unit_width, length, branches, gate, source, ...)`` returns a ``Mirror`` with the cell, its ports (a Metal1 jog and a Metal3 stub for every net), its gates and devices, the unit pattern of each row and the gate centroid offset of each branch in database units.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - device
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``
   * - unit_width, length
     - width of one unit over all its fingers, and the gate length, in um; the finger width and the length must lie in the kit's model range
   * - branches
     - list of (drain net, units), 1 to 7 units a branch; the branch whose drain is the gate net is the reference diode
   * - gate, source
     - the common gate net and the source net, which must be the bulk of the end dummies
   * - rows
     - 1 or 2 rows of units; two rows hold half of every branch each, the upper row the mirror image of the lower
   * - fingers
     - fingers of one unit, an even number, with the drains between the sources
   * - halves
     - draw every unit as two groups of fingers / 2 fingers placed apart; needs fingers divisible by 4
   * - stack
     - every finger a series stack of this many gates with joined gates, for a length above 10 um; one row only
   * - cascode
     - ``Cascode(width, length, gate, drains, fingers)``: cascode units over one or two branches, drains mapping each branch's drain net to its cascode's drain net
   * - extras
     - further devices at the left end of the cascode row, such as ``diode(device, width, length, source, net)``
   * - side
     - ``left`` or ``right``, where the jogs of the nets stand
   * - well_taps
     - an n+ tap between the rows, tied to the source, for a PMOS mirror in an n-well
   * - name
     - the cell's name

An odd ratio cannot be centred in whole units, because its ratio + 1 units make an even row and the single reference unit sits half a pitch beside the row's centre. With halves, every branch has an even count of half units, so every ratio from 1:1 to 1:7 has each branch's gate centroid exactly on the array centre in one or two rows. The preamplifier's pmos_bias is drawn in whole units, and cells/pmos_bias/layout.py prints its reference and NB units 4.41 um below and above the mirror centre.

A wire from a piece of the cascode row to its jog runs on Metal2 over the pieces between, and the primitive refuses sizes whose wire would come within 0.21 um (rule M2.b) of another net's bus there.

``mirror_cell(layout, name, device, unit_width, length, branches, gate, source, ports, substrate="VSS", ...)`` draws a mirror inside its rings and returns the top cell with the mirror. An NMOS mirror sits in a p+ ring on VSS. A PMOS mirror sits in an n-well whose n+ ring is on its source, inside a p+ ring on VSS. Every port in ports is a labelled Metal3 bar from the net's leftmost stub down to the cell's bottom edge, every source stub drops onto the inner ring, and VSS of a PMOS cell stands on the middle of the outer ring's bottom side. The thick oxide of two NMOS rows 0.3 um apart is joined across the gap, which rule TGO.e would otherwise count.

The plain 1:4 NMOS mirror mir_n4, two rows of five half units each, 129.15 x 8.07 um:

.. image:: mirror_plain.png

The cascoded 1:4 NMOS mirror mir_n4c, two rows under the cascode row, with the bias diode at the left of the cascodes, 133.30 x 14.25 um:

.. image:: mirror_cascoded.png

Both pictures are drawn by ``build/venv/bin/python cells/mir_block/picture.py`` from the built GDS.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cells
     - Ports
     - Contents
   * - mir_n1 to mir_n7
     - IN, OUT, VSS
     - NMOS reference diode of one unit on IN, output of 1 to 7 units on OUT
   * - mir_p1 to mir_p7
     - IN, OUT, VDD, VSS
     - the same in PMOS, sources and well on VDD
   * - mir_n1c, mir_n4c, mir_n7c
     - IN, OUT, VC, DIN, DOUT, VSS
     - NMOS mirror on DIN and DOUT under cascodes that drain to IN and OUT, with the gate on IN, and a bias diode on VC
   * - mir_p1c, mir_p4c, mir_p7c
     - IN, OUT, VC, DIN, DOUT, VDD, VSS
     - the same in PMOS

The cascoded cells are low-voltage cascodes: the mirror gate is taken from IN above the input cascode, and the diode sets VC, so that the mirror devices sit near 0.9 V (NMOS) and 0.82 V (PMOS) from their rail. DIN and DOUT are ports so that the layout check can name each branch and the bench can read the mirror's drain. The cascode bias current is fed into VC, equal to the unit current in the bench.

The mir_p1, mir_p2, mir_p3 and mir_p1c cells are one row, and every other cell two rows, whichever gave the smaller cell. Every unit is drawn in halves.

.. list-table::
   :header-rows: 1

   * - Device
     - NMOS
     - PMOS
   * - unit, W / L
     - 8.0 / 10.0 um in 4 fingers of 2 um
     - 8.0 / 4.0 um in 4 fingers of 2 um
   * - unit current
     - 30 uA
     - 20 uA
   * - gm/ID of a unit at tt
     - 2.45 per volt
     - 2.26 per volt
   * - cascode a unit
     - 10.0 / 1.0 um in 2 fingers
     - 10.0 / 1.0 um in 2 fingers
   * - bias diode
     - 1.6 / 5.0 um, one finger
     - 1.6 / 2.5 um, one finger

The sizes are held in cells/mir_block/sizes.toml, which is written by hand. cells/mir_block/mir_cells.py draws every cell from it and writes each cell's schematic, symbol, geometry file and layout.py with ``build/venv/bin/python cells/mir_block/mir_cells.py --write``. The schematics hold literal sizes, and tests/test_mirror_block.py compares every netlist with the sizes file.

Unit sizes
----------

The units are sized for a ratio error within 1 % at three sigma in every mirror on its own, at the least cell area. For a given gate area a lower gm/ID shrinks the threshold term of the mismatch, so the units run in strong inversion, at a current density that makes them long and narrow. The sizes were chosen by hand with the calculation below, comparing estimated cell areas over unit currents of 10 to 40 uA, lengths of 3 to 10 um and finger widths of 2 to 10 um, and the number of rows of each cell was then taken from the drawn cells.

The hand calculation in benches/mirror/hand.py takes the kit's hv mismatch parameters from sg13g2_moshv_mismatch.lib (NMOS 7 mV um and 0.5 % um, PMOS 4.5 mV um and 0.4 % um, and 3 nm of width and length on every device) and the unit's gm/ID from the tt table at its current density. The extracted cell simulates each finger as a device of its own, so a unit of n fingers of width w has a current sigma of

    sigma_unit^2 = ((gm/ID A_vt)^2 + A_beta^2) / (W L) + (3 nm / w)^2 / n + (3 nm / L)^2 / n

and a mirror of ratio N has sigma_unit sqrt(1 + 1/N). This gives 0.214 % a unit for NMOS and 0.211 % for PMOS, and 0.30 % for a 1:1 mirror, 0.91 % and 0.89 % at three sigma. tests/test_mirror_block.py holds the formula to a fresh Monte Carlo of the schematic, in which each device is drawn whole: 120 instances of mir_n1 gave a sigma of 0.279 % against 0.291 % by hand, and 80 instances of mir_p4 0.236 % against 0.236 %.

Testbenches
-----------

benches/mirror/mirror.sp holds all twenty extracted cells in one deck, so that one corner or sample is one run. Each input is fed with its unit current, each cascode diode with the same current, and each output is held by its own source at 1.65 V from its source rail (above VSS for NMOS, below VDD for PMOS). An operating point gives each mirror's error, output over input current against the drawn ratio, in %, and the deck prints the error of the mirror of greatest magnitude as ``ratio_error_pct``, the figure of the locked mismatch row, so that one figure covers every mirror. An AC analysis at 1 Hz with every output excited gives each output resistance. The deck sets starting guesses for the gates, cascode gates and cascode sources, which cut a run on the extracted netlists from about 7 s to under 2 s.

benches/mirror/compliance.sp holds the same circuit and sweeps every output from 0 V to 1.65 V from its rail. The compliance of a mirror is the least output voltage at which its output current is within 1 % of its value at 1.65 V. It is printed for every cell, and the greatest of the plain and of the cascoded cells go to two stretch rows.

Both decks are written by ``build/venv/bin/python benches/mirror/decks.py --write`` from the cell table and the sizes file. signoff/mirror.toml extracts the cells with wire resistance (parasitics = "rc"), because the wiring of the longer rows adds to the systematic error.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ratio_mismatch (locked, stretch)
     - mirror.ratio_error_pct, mean and three sigma of 40 samples at tt
     - within 1 %
   * - guard_ring (locked)
     - geometry.ring_defects
     - 0
   * - ratio_systematic
     - mirror.ratio_error_pct at every corner, no mismatch
     - within 1 %
   * - compliance_plain, compliance_cascoded (stretch)
     - compliance.plain_v, compliance.cascoded_v at every corner
     - printed

The geometry bench runs rotip.checks on all twenty cells, and the [[mirror]] entry of each cell's geometry file makes it print every branch's centroid offset (``mirror_CELL_mirror_BRANCH_nm``).

Results
-------

The figures below come from ``signoff run signoff/mirror.toml`` in the .ci/run of commit 71ae3a0, which ended SIGNOFF PASS. The same run on the sources of that commit took 1 min 54 s on two cores (under ``taskset -c 0,1``), faults included, against the budget of 4 min. DRC and LVS are clean on all twenty cells, the ring check counts no defect, and every branch of every cell measures 0.0 nm from its array centre in the GDS. The errors at the corners are without mismatch. The hand sigma is the calculation above.

.. include:: mirror_figures.rst

The table is written by ``build/venv/bin/python benches/mirror/figures.py`` from the run folder build/signoff/mirror, and the script refuses a run that did not pass or whose sample logs do not give the statistic that signoff judged.

The systematic error is at most +0.25 % (mir_n7 at ff_cold). On the schematic (``signoff sim signoff/mirror.toml mirror --schematic --samples 0 --corner tt``) it is +0.061 % for every plain NMOS ratio and +0.041 % for every plain PMOS ratio, because the output is held at 1.65 V against the diode's 1.48 V (NMOS) and 1.50 V (PMOS), and under +0.003 % for the cascoded ones. The extracted cells add up to +0.11 % more as the ratio grows, which is the wire resistance of the longer rows. Every mirror on its own lies within -1.12 % to +1.18 % at three sigma, and every one except mir_p1 within -0.91 % to +1.02 %. Over the twenty cells the 40-sample sigma is 0.81 (mir_n2) to 1.37 (mir_p5) times the hand figure, 1.04 on average, where a sigma from 40 samples is itself uncertain by about 11 %. The locked row takes, in each sample, the error of whichever of the twenty mirrors strays furthest, which spreads about 2.4 times as wide as one mirror, so it misses its stretch limit at -1.49 % to +2.03 %. Meeting it with this figure would halve every sigma, which takes about four times the gate area, and the row is listed in signoff/pending.

The output resistance from the tables is 1 / (gds/ID I) for a plain mirror and r_oc + r_om + gm_c r_oc r_om for a cascoded one, with the tables' gds/ID at a drain-source voltage of 1.65 V. The plain mirrors are held at exactly that voltage and agree within 16 % (NMOS 14 % to 16 % low, PMOS 2 % to 3 % high). In the cascoded cells the mirror devices sit at 0.82 V to 0.90 V, near the edge of saturation for a unit at a gm/ID of 2.3 to 2.5, and the cascodes at 0.75 V to 0.83 V with their source above the bulk, so the bench gives 6.8 to 8.4 times less than the tables. tests/test_mirror_block.py holds the formula to a simulation with both devices at 1.65 V and the cascode's bulk on its source, as the tables are taken: 1216 Mohm simulated against 1451 Mohm from the tables for the NMOS 1:1 cascode, and 2.51 against 2.93 Mohm for the plain mir_n4.

The compliance is 0.54 V to 0.84 V for the plain cells and 0.55 V to 0.86 V for the cascoded cells over the three corners, so every output held at 1.65 V is well inside it. By the 1 % rule the cascoded cells reach almost as low as the plain ones, because the cascode leaves saturation first and the mirror devices below it keep their current within 1 % until their own drain falls to about the plain compliance. Their high output resistance, however, needs the output about a cascode's saturation voltage above DIN (0.9 V for NMOS, 0.82 V for PMOS, at tt).

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result of the run above
   * - ring_segment
     - tests/faults/ring_segment_mirror.patch cuts 2 um out of the left bar of the n+ well ring of mir_p7c, through every layer
     - spec:guard_ring
     - caught, one ring defect
