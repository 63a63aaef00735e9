Common-centroid pairs
=====================

rotip.ccpair draws two matched hv transistors, side A and side B, that share a source and sit in cross-coupled rows of fingers, so that the gate-area centroid of each side lies exactly on the centre of the array. Each row is one device from Magic's generator with a dummy finger at both ends, and the fingers are strapped on Metal1 and Metal2. The block's fourteen cells exercise the primitive for both device types, in one row and folded into two and four rows, and each is signed off alone by signoff/ccpair.toml.

.. figure:: ccpair_plain.png

   cc_p8, eight PMOS fingers a side in one row, inside its n-well ring on S and the p+ ring on VSS.

.. figure:: ccpair_folded.png

   cc_p16_r2, sixteen PMOS fingers a side folded into two rows, with an n+ bar between the rows and the Metal3 risers over the left end.

The pictures are drawn by cells/cc_block/picture.py from build/gds.

Primitive
---------

``ccpair(layout, device, finger_width, length, fingers, rows=1, dummies=1, name=None, nets=("GA", "GB", "S", "DA", "DB"), join_rows=True)`` returns a Primitive with the pair's cell, its ports, the gates of both sides (dummies left out), the device spec of each row and the active outline of each row.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - layout
     - the klayout.db layout that receives the cell and the device cells
   * - device
     - sg13_hv_nmos or sg13_hv_pmos
   * - finger_width, length
     - one finger, in um, inside the model range of the kit (length 0.45 um for NMOS or 0.40 um for PMOS to 10 um, finger width 0.30 um to 10 um) and at least 1.9 um wide, because the row carries three diffusion buses across the fingers
   * - fingers
     - N, the fingers of each side, at least 2
   * - rows
     - 1, or an even count that divides N
   * - dummies
     - 1 for a dummy at both ends of every row, or 0
   * - nets
     - gate A, gate B, source, drain A and drain B
   * - join_rows
     - with more than one row, join the rows' buses with Metal3 risers over the left end of the rows

Every port is a Metal2 bus of its row (the gate buses above and below the fingers, the drains and the source across them), and with join_rows a Metal3 riser a net as well. ``row_spec`` gives the generated device of one row, ``finger_order`` the sides of every row, and ``dummy_nets`` the net of every dummy.

``pair_cell(layout, name, device, finger_width, length, fingers, rows=1)`` builds a whole cell around the pair. A PMOS pair sits in an n-well whose n+ ring is tied to S, with an n+ bar between each two rows for the latch-up distance, and every pair sits inside a p+ ring. GA, GB, DA, DB and S are labelled on the row's buses of a one-row pair and on the risers of a folded pair. VSS is a Metal2 strip on the ring's left bar, because the gate buses run close under its top bar.

Arrangement
-----------

Two fingers of different sides may only meet on the shared source, so the fingers between two source strips come in runs of even length, and only a finger at a row end may stand alone on its drain. The arrangement of one row follows N.

.. list-table::
   :header-rows: 1

   * - N
     - One row
     - Row ends
   * - a multiple of 4
     - two-finger units ABBA repeated (AA BB BB AA for N = 4)
     - source at both ends
   * - 2 more than a multiple of 4
     - A, then pairs B, A, B ... B, then A (A BB A for N = 2)
     - drain A at both ends
   * - 3 more than a multiple of 4
     - 2N + 1 positions with a dummy on the source at the centre, the right half the left half mirrored with the sides exchanged (A BB D AA B for N = 3)
     - drain A on the left, drain B on the right
   * - 1 more than a multiple of 4, and N = 1
     - refused
     -

An odd N cannot be centred in two or more rows, because each side's rows then differ by one finger. In one row of 2N + 1 positions with a dummy on the source at the centre, a side is one end finger at distance N plus (N - 1)/2 pairs of adjacent fingers, each pair with an odd first moment about the centre. For N = 5, 9, 13 and so on that is an odd number of odd terms, so the side's centroid is never on the centre, and the primitive refuses the count with an error that names N and the rows. The primitive's tests confirm this by trying every arrangement for N = 5 and N = 9. N = 1 is refused for the same reason.

A folded pair holds N/rows fingers of each side in every row. The first row is arranged as ABBA units where N/rows is even, and as A, pairs B, A ... A, then B where it is odd, and every following row is the one below it with the sides exchanged. Each side's fingers then mirror the other side's in x, and every row holds the same count of each side, so both centroids fall on the centre in x and in y. This is the cross-quad of design review DR6.

Rows are stacked at the device's height plus 0.3 um, or further apart where the gate buses of an NMOS row reach past its device. The buses of two neighbouring rows are then 0.24 um apart (rule M2.e), because they are up to 0.5 um wide and run side by side the whole length of the row.

Each dummy is tied to the strip that it shares, with its gate, its source and its drain, so that it carries no current. A centre dummy is tied to its source strip on Metal1 below the gate pads, kept 0.18 um from the unused pad of the finger to its left. LVS drops a dummy whose bulk is its own net, which is a PMOS dummy on S. A PMOS dummy on a drain and every NMOS dummy (bulk VSS) are devices of their own and stand in the schematic.

Cells
-----

Every cell has fingers of 10 um by 2 um. The length is that of the preamplifier's input devices, long enough for low flicker noise and small mismatch at a gm/ID near 13 /V (PMOS) or 20 /V (NMOS) at 1 uA a finger. The widest finger that the model range allows carries the fixed overhead of gate pads and buses over the most gate area. Each cell reads these sizes from its own sizes.toml, and cells/cc_block/schematics.py writes the schematic and symbol from the same file. The ports of every cell are, in symbol order, GA, GB, DA, DB, S and VSS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - N
     - Rows
     - Bounding box, ring included
   * - cc_p2
     - sg13_hv_pmos
     - 2
     - 1
     - 17.88 x 13.36 um
   * - cc_p3
     - sg13_hv_pmos
     - 3
     - 1
     - 25.02 x 13.36 um
   * - cc_p4
     - sg13_hv_pmos
     - 4
     - 1
     - 27.40 x 13.36 um
   * - cc_p8
     - sg13_hv_pmos
     - 8
     - 1
     - 46.44 x 13.36 um
   * - cc_p16
     - sg13_hv_pmos
     - 16
     - 1
     - 84.52 x 13.36 um
   * - cc_p16_r2
     - sg13_hv_pmos
     - 16
     - 2
     - 46.44 x 24.90 um
   * - cc_p16_r4
     - sg13_hv_pmos
     - 16
     - 4
     - 27.40 x 47.98 um
   * - cc_n2
     - sg13_hv_nmos
     - 2
     - 1
     - 16.32 x 11.80 um
   * - cc_n3
     - sg13_hv_nmos
     - 3
     - 1
     - 23.46 x 11.80 um
   * - cc_n4
     - sg13_hv_nmos
     - 4
     - 1
     - 25.84 x 11.80 um
   * - cc_n8
     - sg13_hv_nmos
     - 8
     - 1
     - 44.88 x 11.80 um
   * - cc_n16
     - sg13_hv_nmos
     - 16
     - 1
     - 82.96 x 11.80 um
   * - cc_n16_r2
     - sg13_hv_nmos
     - 16
     - 2
     - 44.88 x 23.03 um
   * - cc_n16_r4
     - sg13_hv_nmos
     - 16
     - 4
     - 25.84 x 45.49 um

Sign-off
--------

signoff/ccpair.toml includes the locked signoff/ccpair.limits.toml. Its geometry bench runs ``python -m rotip.checks`` on every cell with ``--each-cell``, which prints the centroid offset of each side (``centroid_CELL_ga_nm``, ``centroid_CELL_gb_nm``) and each cell's gate area over its bounding box (``gate_area_ratio_CELL``) beside the locked figures: the greatest offset over all sides and cells, the ring defects and the least gate area ratio. The bench also counts the hv devices outside the model range in every schematic netlist, which the configuration's own model_range row holds at zero.

The kit's KLayout deck, which signoff's drc check runs, reports no error of rules M1.e and Mn.e, not even for two 0.5 um lines 0.21 um apart over 20 um on Metal2 or Metal3, or 0.18 um apart on Metal1. tests/test_ccpair_block.py measures these spaces on Metal1, Metal2 and Metal3 of every cell instead.

The offset bench (benches/ccpair/offset.sp) runs every pair as a differential pair at 1 uA a finger from an ideal tail, with both drains held at one voltage by ideal sources (0.6 V for PMOS, 0.6 V below VDD for NMOS) and the gates at VDD/2. A loop of 1e8 V/A drives the differential input until both drain currents are equal, and that input is the offset. Its rows run 40 fixed-seed mismatch samples at tt and print the mean less and plus three standard deviations, and no limit binds them. The gm_id bench (benches/ccpair/gm_id.sp) prints the gm/ID of each side at the same operating point, with no row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Must fail
   * - swapped_fingers
     - the gates of the first finger of each side in the row of cc_n8 are exchanged
     - spec:centroid_offset
   * - ring_segment
     - 2 um cut out of the bottom bar of the substrate ring of cc_p8
     - spec:guard_ring

Figures
-------

The figures below are from signoff run signoff/ccpair.toml in the .ci/run of commit 9a4498b, which ended SIGNOFF PASS with both faults caught. The offset is the range of the mean less and plus three standard deviations of 40 samples on the extracted netlist. The hand calculation is described below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Gate area ratio
     - Centroid offset A, B
     - Offset, 40 samples
     - Offset, hand
   * - cc_p2
     - 238.9 um2
     - 0.3349
     - 0.0, 0.0 nm
     - -3.04 to 3.10 mV
     - 3.05 mV
   * - cc_p3
     - 334.3 um2
     - 0.3590
     - 0.0, 0.0 nm
     - -2.59 to 2.91 mV
     - 2.49 mV
   * - cc_p4
     - 366.1 um2
     - 0.4371
     - 0.0, 0.0 nm
     - -1.94 to 1.93 mV
     - 2.15 mV
   * - cc_p8
     - 620.4 um2
     - 0.5158
     - 0.0, 0.0 nm
     - -1.25 to 1.22 mV
     - 1.52 mV
   * - cc_p16
     - 1129.2 um2
     - 0.5668
     - 0.0, 0.0 nm
     - -1.10 to 1.21 mV
     - 1.08 mV
   * - cc_p16_r2
     - 1156.4 um2
     - 0.5535
     - 0.0, 0.0 nm
     - -1.17 to 1.16 mV
     - 1.08 mV
   * - cc_p16_r4
     - 1314.7 um2
     - 0.4868
     - 0.0, 0.0 nm
     - -1.01 to 0.97 mV
     - 1.08 mV
   * - cc_n2
     - 192.6 um2
     - 0.4154
     - 0.0, 0.0 nm
     - -4.85 to 5.14 mV
     - 4.70 mV
   * - cc_n3
     - 276.8 um2
     - 0.4335
     - 0.0, 0.0 nm
     - -4.10 to 3.57 mV
     - 3.84 mV
   * - cc_n4
     - 304.9 um2
     - 0.5247
     - 0.0, 0.0 nm
     - -3.39 to 3.54 mV
     - 3.33 mV
   * - cc_n8
     - 529.6 um2
     - 0.6042
     - 0.0, 0.0 nm
     - -1.93 to 2.56 mV
     - 2.35 mV
   * - cc_n16
     - 978.9 um2
     - 0.6538
     - 0.0, 0.0 nm
     - -1.50 to 1.40 mV
     - 1.66 mV
   * - cc_n16_r2
     - 1033.6 um2
     - 0.6192
     - 0.0, 0.0 nm
     - -1.55 to 1.40 mV
     - 1.66 mV
   * - cc_n16_r4
     - 1175.5 um2
     - 0.5445
     - 0.0, 0.0 nm
     - -1.80 to 1.56 mV
     - 1.66 mV

The greatest centroid offset is 0.0 nm and no ring has a defect. The least gate area ratio is 0.3349 (cc_p2), which misses the stretch row of 0.5, as do cc_p3, cc_p4, cc_p16_r4, cc_n2 and cc_n3. With two fingers a side, the end dummies take a third of the row and the rings frame it. cc_p2 drawn with 10 um by 10 um fingers, the largest in the model range, still reaches only 0.454 (cells/cc_p2/layout.py run on a copy of its sizes file with length_um = 10.0). The run took 47 s on eight cores (drc 20 s, lvs 3 s, pex 3 s, spec 39 s and faults 8 s, partly in parallel), and the swapped_fingers fault gave 595 nm, the 2 x 2.38 um / 8 that one finger of eight moved by two pitches gives by hand.

Hand calculation
----------------

The kit's hv mismatch model (sg13g2_moshv_mismatch.lib) gives every instance a threshold shift of sigma A_vt / sqrt(W L) and a mobility factor of sigma A_beta / sqrt(W L), with A_vt = 4.5 mV um and A_beta = 0.4 % um for PMOS, and 7 mV um and 0.5 % um for NMOS, and varies W and L by 3 nm each. The extracted netlist holds every finger as an instance, so the width and length terms average over the N fingers of a side. For cc_p8 (W = 80 um, L = 2 um, W L = 160 um2):

- threshold, a device: 4.5 / sqrt(160) = 0.356 mV
- current factor, a device: the root sum of squares of 0.4 % / sqrt(160) = 0.032 %, 3 nm / 2 um / sqrt(8) = 0.053 % and 3 nm / 10 um / sqrt(8) = 0.011 %, which is 0.063 %
- the current factor over gm/ID = 13.03 /V: 0.048 mV
- one device: sqrt(0.356^2 + 0.048^2) = 0.359 mV
- the pair: sqrt(2) x 0.359 = 0.508 mV, so three sigma is 1.52 mV

The gm/ID figures are from signoff sim signoff/ccpair.toml gm_id --schematic --samples 0 on the sources of commit 71ae3a0, at tt.

The 40 samples give -1.25 to 1.22 mV for cc_p8, three standard deviations of 1.24 mV, 19 % below the hand calculation. The standard deviation of 40 samples is itself uncertain by about 11 %, and over the fourteen cells the sampled three sigma lies from 19 % below to 10 % above the hand calculation, which uses the same terms for every cell, with gm/ID = 19.66 /V for NMOS.

Regenerating
------------

``python cells/cc_block/schematics.py`` rewrites every cc_* schematic and symbol from the cells' sizes files, and tests/test_ccpair_block.py fails while a committed one differs from it. ``python cells/cc_block/picture.py`` redraws the two pictures from build/gds after ``make gds``.
