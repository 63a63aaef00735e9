Head-corrected resistors
========================

The resistor block holds rppd resistors whose body length is solved with the head resistance of the kit's model. A square is the typical sheet resistance of 260 ohm at every corner, so a resistor of n squares has a target of n x 260 ohm. Three cells are single bodies of 1, 4 and 23 squares, and a fourth is the ratio pair R1/R2 = 23 drawn from one unit of one square. The pair is the divider of a gain of 1 + R1/R2 = 24, the gain that the first-generation chip of Custom ASIC for Electroneurographic Recording Using Nerve Cuff Electrodes (section 8.1) measured as 14.5, because the contacted ends of its one-square R2 added about 0.7 square.

Every cell is a row of units with a dummy at each end, tied with both heads to the p+ ring on VSS, so that LVS drops it. The ports leave as Metal3 bars at the top and bottom edges of the cell, and VSS leaves as a Metal3 bar dropped onto the right end of the ring's bottom bar.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
     - Body (w x l)
     - Bounding box, ring included
   * - res_1sq
     - A, B, VSS
     - one body of 260 ohm
     - 1.0 x 0.74 um
     - 5.88 x 3.68 um, 22 um2
   * - res_4sq
     - A, B, VSS
     - one body of 1040 ohm
     - 1.0 x 3.78 um
     - 5.88 x 6.72 um, 40 um2
   * - res_23sq
     - A, B, VSS
     - one body of 5980 ohm
     - 1.0 x 23.00 um
     - 5.88 x 25.94 um, 153 um2
   * - res_ratio
     - A, M, B, VSS
     - R1 of 23 units from A to M, R2 of two parallel strings of two units from M to B
     - 4.0 x 3.74 um a unit
     - 129.28 x 10.66 um, 1378 um2

Each cell reads its target and width from its own sizes.toml, which is written by hand, and its layout.py solves the length when it draws the cell. The schematics hold the same width and length as literal values, and tests/test_resistor_block.py compares them with the solve. The ratio pair is one row with R2's four units at the centre and R1 in two halves around them.

Model and solve
---------------

The kit's rppd subcircuit widens the body twice by 6 nm and adds a head resistance of rzspec / w at each end, with rzspec = 35 ohm um. rotip.rppd therefore runs the model in ngspice at 2 and 40 squares for each width and corner, fits R = a l + b, and solves l = (R - b) / a. The length is snapped to the 10 nm step on which Magic draws the body, and the primitive reports the drawn length. A snap moves one square by at most 0.5 % at 1 um of width.

The fit below is printed by ``build/venv/bin/python -m rotip.resistor --widths 0.76 1.0 4.0``, at the corners of signoff/resistor.limits.toml (rppd typ at 27 C, wcs at 85 C and bcs at -40 C). The head is also given as a share of one square of the corner's own sheet.

.. list-table::
   :header-rows: 1

   * - Width
     - Corner
     - a (ohm/um)
     - b (ohm)
     - b in squares
   * - 0.76 um
     - tt
     - 336.79
     - 92.11
     - 0.360
   * - 0.76 um
     - ss_hot
     - 374.62
     - 87.03
     - 0.306
   * - 0.76 um
     - ff_cold
     - 300.20
     - 97.97
     - 0.429
   * - 1.0 um
     - tt
     - 256.92
     - 70.00
     - 0.272
   * - 1.0 um
     - ss_hot
     - 285.78
     - 66.14
     - 0.231
   * - 1.0 um
     - ff_cold
     - 229.01
     - 74.46
     - 0.325
   * - 4.0 um
     - tt
     - 64.81
     - 17.50
     - 0.068
   * - 4.0 um
     - ss_hot
     - 72.08
     - 16.54
     - 0.057
   * - 4.0 um
     - ff_cold
     - 57.77
     - 18.61
     - 0.081

The slope follows the sheet corner (234, 260 and 286 ohm) and the body's temperature coefficient of +170 ppm/K. The head follows neither: it is the same at every sheet corner and has a coefficient of -950 ppm/K (tc1rc), of the opposite sign. A single 23-square body over a single 1-square body therefore drifts with the corner, while a ratio of equal units does not.

The lengths below are solved at the typical corner, and the resistance is the model's at the drawn length.

.. list-table::
   :header-rows: 1

   * - Width
     - Squares
     - Drawn length
     - Model resistance
     - Error
   * - 0.76 um
     - 1
     - 0.50 um
     - 260.50 ohm
     - +0.192 %
   * - 1.0 um
     - 1
     - 0.74 um
     - 260.12 ohm
     - +0.046 %
   * - 1.0 um
     - 4
     - 3.78 um
     - 1041.15 ohm
     - +0.110 %
   * - 1.0 um
     - 23
     - 23.00 um
     - 5979.09 ohm
     - -0.015 %
   * - 4.0 um
     - 1
     - 3.74 um
     - 259.87 ohm
     - -0.049 %

Width
-----

A body cannot be shorter than 0.5 um, and one square at the kit's minimum width of 0.5 um would need 0.24 um, so a one-square resistor must be wider. The narrowest width on the 10 nm grid that draws one square is 0.76 um, where the solved body is the minimum of 0.50 um (0.4985 um before the snap). res_1sq/layout.py prints this width whenever it draws the cell, and a hand solution of the model gives 0.7615 um.

The single bodies are drawn 1.0 um wide. That is the narrowest whole width above 0.76 um, so the head is still 0.27 square at tt and the cells test the correction where it matters most, while a one-square body keeps 0.24 um of length above the minimum.

The ratio pair is drawn from a unit 4.0 um wide, because the mismatch row asks for R1/R2 within 1 % at three sigma. The kit's mismatch model gives a unit of 4.0 x 3.74 um a sigma of 0.400 % (1000 samples), so R1/R2 with 23 units over four has a sigma of 0.400 % x sqrt(1/23 + 1/4) = 0.216 %, or 0.65 % at three sigma. A 3.0 um unit would give about 0.92 %, too close to the limit for an estimate from 40 samples. R2 of four units, two parallel strings of two, averages one unit's mismatch over four at one unit's value.

Testbench
---------

benches/resistor/resistance.sp puts a 1 V source across each extracted single body and across the ratio pair, whose middle M is left open. Every low end sits at the mid-supply reference {vdd}/2, where the preamplifier's divider sits, and the substrate at 0 V. The deck prints the resistance of each body, its error against n x 260 ohm, R1/R2 and its error against 23, the gain 1 + R1/R2, and the same ratio and gain of the single 23-square body over the single 1-square body.

Results
-------

The figures below come from ``signoff run signoff/resistor.toml`` and ``signoff sim signoff/resistor.toml resistance --corner CORNER --samples 0``, run on the sources that commit bca5d99 holds; the .ci/run of commit 71ae3a0 gives the same rows. The run ended SIGNOFF PASS in 13.3 s on eight cores, faults included, against the budget of 3 min, with DRC and LVS clean on all four cells (the pair extracts 27 devices and 4 ports, each single cell one device and 3 ports). The single bodies are held to their squares at tt only, so their figures at the other corners are printed and not judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - r_1sq, error of res_1sq against 260 ohm
     - within 2 % at tt
     - +0.095 % (260.25 ohm)
     - +6.83 % (277.77 ohm)
     - -6.14 % (244.03 ohm)
   * - r_4sq, error of res_4sq against 1040 ohm
     - within 2 % at tt
     - +0.117 % (1041.2 ohm)
     - +10.24 % (1146.5 ohm)
     - -9.60 % (940.17 ohm)
   * - r_23sq, error of res_23sq against 5980 ohm
     - within 2 % at tt
     - -0.014 % (5979.1 ohm)
     - +11.02 % (6639.0 ohm)
     - -10.68 % (5341.7 ohm)
   * - ratio, R1/R2 of res_ratio against 23
     - within 1 %
     - +0.00016 %
     - +0.00016 %
     - +0.00015 %
   * - ratio_mismatch (stretch), 40 samples at tt
     - within 1 % at three sigma
     - -0.685 % to +0.640 %
     -
     -
   * - guard_ring, ring defects
     - 0
     - 0
     - 0
     - 0
   * - resistor_bodies, bodies off the solved size
     - 0
     - 0
     - 0
     - 0

The 40 mismatch samples of R1/R2 have a mean error of -0.023 % and a standard deviation of 0.221 %, against 0.216 % from the unit's sigma above.

Gain
----

The gain 1 + R1/R2 of the drawn pair, from the bench, stands against 24 beside single bodies. The single bodies solved with the head term are res_23sq over res_1sq on the extracted netlist. The uncorrected bodies are exactly 23 and 1 squares long (l = 23 w and l = w), simulated in the kit model by ``python -m rotip.resistor``.

.. list-table::
   :header-rows: 1

   * - Resistors
     - tt
     - ss_hot
     - ff_cold
   * - res_ratio, 23 units over four
     - 24.000
     - 24.000
     - 24.000
   * - res_23sq over res_1sq, solved at 1.0 um
     - 23.975
     - 24.901
     - 22.890
   * - uncorrected bodies at 1.0 um
     - 19.289
     - 19.865
     - 18.602
   * - uncorrected bodies at 4.0 um
     - 22.609
     - 22.807
     - 22.360

The head term costs an uncorrected divider 4.7 of its 24 at 1 um of width, as it cost the reference chip 9.5 with its heads of 0.7 square. Solving each body with its head restores the gain at tt, but the two bodies still drift apart by +3.9 % at ss_hot and -4.8 % at ff_cold, because the head tracks neither the sheet corner nor the body's temperature coefficient. Only the pair of one repeated unit holds 24 at every corner.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - head_term
     - tests/faults/head_term.patch leaves the head term out of the solve
     - r_1sq, +26.77 % at tt
   * - ring_segment
     - tests/faults/ring_segment_resistor.patch cuts 2 um out of the left bar of res_23sq's ring
     - guard_ring, 1 defect

Both faults were caught in the run above. Their builds make only the four cells of this block. A whole ``make gds`` under head_term would stop at the preamplifier's feedback cell, which refuses a committed unit length that the patched solve no longer gives.
