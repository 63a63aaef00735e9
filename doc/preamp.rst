Preamplifier
============

The preamplifier is a differential difference amplifier with a closed-loop gain of 40 V/V for nerve-cuff electrodes. Two matched PMOS pairs share one NMOS mirror load. Pair P takes the electrode inputs INP and INN, and pair F takes VREF and the feedback tap FB. The mirror output drives an NMOS common-source second stage, compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor, and a PMOS source follower in its own n-well drives OUT and the feedback divider. The gain is 1 + R1/R2, with R1 of 39 rppd units from OUT to FB and R2 of four units, two parallel strings of two, from FB to VREF.

Every branch is mirrored from IBIAS in a whole ratio of at most seven. The tails are cascoded. Their cascode gates come from a weak PMOS diode, fed by an NMOS sink that mirrors one unit of the reference. The diode is sized for 0.1 V across each tail device above its saturation voltage, and the sizing report gives 0.08 V to 0.10 V over the five corners, least at ff_cold and ss_cold.

Every transistor lies inside the range of the kit's hv models, a length of 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um and fingers of 0.30 um to 10 um, which the row model_range counts in the schematic netlists. The mirror load and the second stage need more length than that, so each of their devices is a series stack of two devices of 10 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - 3.3 V, 2.97 V to 3.63 V
   * - VSS
     - supply
     - ground and substrate
   * - INP, INN
     - input
     - electrode inputs, common mode at VREF. The preamplifier is DC coupled, so an electrode's DC offset is amplified 40 times with the signal. The differential input, that offset included, may be up to 5 mV, the largest input the design is made for (OUT within 0.2 V of VREF).
   * - VREF
     - input
     - mid-supply reference from a low-impedance source free of supply ripple, because VREF reaches OUT at unit gain and carries the divider current. VDD/2 from a plain resistive divider fails the PSRR row.
   * - IBIAS
     - input
     - 4 uA reference current, sunk out of the cell
   * - OUT
     - output
     - VREF + 40 (INP - INN), loaded with 30 pF

Layout
------

.. figure:: preamp_layout.png

   The preamplifier as built by ``make gds`` at commit 0bb26fc, drawn by cells/preamp/picture.py (``make picture``), which names the GDS and the commit in the PNG's text chunks. pmos_bias and feedback form the top row, input_pairs, compensation and follower the middle row, and nmos_load the bottom row.

The preamplifier is laid out whole by cells/preamp/layout.py from the six built cells, and preamp.sch instantiates the same six cells, so the schematic hierarchy is the layout hierarchy. The cells lie in three rows about two channels, inside a p+ ring on VSS. Every port of a cell leaves at one edge as a Metal3 bar facing a channel, and every net of a channel has one Metal4 track, which each port reaches on a Metal3 stub. A net that reaches one cell only, such as INP or IBIAS, ends in a labelled stub.

nmos_load is the bottom row, mirrored so that its ports face up. The lower channel above it carries X, Y, O2, NB and PC. input_pairs is turned so that its channel of risers lies at its right edge, over the load's drains, so X and Y run straight down to the mirror load as mirror images of equal length. compensation and the follower complete the middle row, the follower turned so that its gate faces the lower channel and its source the upper one. The upper channel carries SP, SF, FB, VREF, OUT, NB, PC and O2 to pmos_bias and feedback in the top row, and NB, PC and O2 cross from one channel to the other over the follower. Inter-cell wires cross only the follower and the feedback array, and the Miller capacitor lies over its own nulling resistor only, so no wire or plate covers the input pairs, the mirror load or the tails (tests/test_preamp_layout.py and tests/test_compensation.py hold both). The layout builds both orders of compensation and follower and both orders of the top row, and keeps the arrangement of least area.

This floorplan is the plan's, with pmos_bias above input_pairs and nmos_load below it, except that feedback lies at the right of the top row rather than beside pair F, and FB reaches the gates of pair F through the upper channel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included
     - 290.87 x 105.78 um, 30767 um2, against at most 120000 um2
   * - the other arrangements of the middle and top rows
     - 30767 um2 with feedback left of pmos_bias, 30999 um2 with the follower left of compensation
   * - sum of the six cells' bounding boxes
     - 24283 um2, 0.789 of the bounding box
   * - gate area, the sum of W L over the schematic's transistors
     - 9483 um2, 0.308 of the bounding box
   * - drains from the pairs to the mirror in the lower channel (X and Y)
     - 3.81 um each
   * - DRC, LVS with pins and device sizes, extraction
     - clean
   * - faults of the configuration
     - all eight caught: stale_sizes by rebuilt, input_finger by LVS of input_pairs and input_finger_preamp by LVS of the preamplifier (740.25 um against 750 um), ring_segment on input_pairs (2 defects) and ring_segment_preamp on the preamplifier's ring (3 defects) by guard_ring, long_mirror by model_range (2 devices), long_unit by resistor_bodies (4 bodies), and r1_short by gain_low (31.99 V/V at ss_hot)

The bounding boxes and drain lengths are printed by ``make gds``, and the gate area by ``make picture``, both at commit 0bb26fc. DRC, LVS, extraction and the faults come from the signoff run in the .ci/run of commit 0bb26fc, which ends SIGNOFF PASS. The drains DP1 and DF1 join inside input_pairs on Y, and DP2 and DF2 on X, as the preamplifier joins them, so the cell brings out X and Y.

Sizes
-----

The sizes are generated by cells/preamp/sizing.py from the gm/ID tables of the kit's hv devices, at the point that cells/preamp/choice.toml names, and accepted into cells/preamp/sizes.toml, which the schematic and the layouts read. The noise and headroom budgets are set at ss_hot. The table below is the accepted file, which ``make sizes`` rebuilds unchanged (the rebuilt check of the signoff run in the .ci/run of commit 0bb26fc). A width is that of the whole device, drawn in the fingers given, and a stacked device is two such devices in series.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
     - Fingers
     - Units
     - Current (uA)
   * - input devices (four)
     - sg13_hv_pmos
     - 750/2
     - 76
     - 1
     - 12
   * - mirror load (two)
     - sg13_hv_nmos
     - 27.80/10, stack of two
     - 4
     - 1
     - 24
   * - second stage
     - sg13_hv_nmos
     - 9.27/10, stack of two
     - 2
     - 1
     - 8
   * - PMOS unit: reference, NB feed, each tail, second-stage load, follower source
     - sg13_hv_pmos
     - 24.29/3
     - 4
     - 1, 1, 6, 2, 2
     - 4 a unit
   * - tail cascode (two)
     - sg13_hv_pmos
     - 41.51/1
     - 6
     - 6
     - 24
   * - cascode bias diode
     - sg13_hv_pmos
     - 2.29/1
     - 1
     - 1
     - 4
   * - cascode bias sink and its diode
     - sg13_hv_nmos
     - 7.19/3
     - 2
     - 1
     - 4
   * - follower
     - sg13_hv_pmos
     - 330.5/1
     - 34
     - 1
     - 8
   * - Miller capacitor
     - cap_cmim
     - 20/20
     -
     - 6 in parallel, 3.6 pF
     -
   * - nulling resistor
     - rppd
     - 2.25/17.13
     -
     - 18 in series, 36 kohm
     -
   * - R1, R2
     - rppd
     - 2.25/17.13
     -
     - 39 in series, 2 x 2
     -

The rppd unit is the one of least area whose R1/R2 ratio sigma is 0.15 % or less under the kit's mismatch model, 0.139 % by Monte Carlo in the sizing report of that .ci/run.

The mirror load runs at a gm/ID of 3 at ss_hot with 556 um2 of gate a device, in strong inversion. In the sizing's model the noise at ss_hot is 2.69 uVrms against the design figure of 2.7 uVrms, the root sum square of 2.24 uVrms from the input devices, 1.36 uVrms from the mirror and 0.61 uVrms from the divider.

The Miller capacitor takes the fewest units that keep 60 degrees of phase margin and the droop of the closed-loop bandwidth within its budget at every corner, which the sizing's model of the loop finds at six units. The nulling resistor is the unit count nearest to 1/gm of the second stage.

Least-area search
-----------------

cells/preamp/search.py (``make search``, outside CI) sizes every point of a grid through the steps of cells/preamp/sizing.py and keeps those that hold every budget of the sizing at the five corners of the configuration, with the design margins of the sizing: noise 2.7 uVrms, gain error within the 3 % band at three sigma, a droop of at most 0.2 % at 10 kHz, 50 mV from saturation for every device, a phase margin of 60 degrees, the supply current and the area. Both tails take the same ratio, and the other branches keep the ratios of the sizing. The grid is the product of these values:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - input device width
     - 400, 500, 600, 700, 750, 800 um
   * - input device length
     - 1, 2, 3 um
   * - mirror load gm/ID at ss_hot
     - 2, 2.5, 3, 4, 5, 6, 7
   * - mirror load length, one device of the stack of two
     - 4, 5, 6, 7, 8, 9, 10 um
   * - PMOS unit length
     - 2, 3, 4 um
   * - IBIAS
     - 3, 4, 5 uA
   * - ratio of each tail to IBIAS
     - 2, 4, 6
   * - rppd unit
     - 1, 2, 4 kohm

The Miller capacitor and the nulling resistor follow from each point as they do in the sizing. Odd tail ratios are left out because the mirror primitive centres at most two odd branches in its two rows, and IBIAS and NB are odd already. The widths stop at 800 um, the most that 80 fingers of 10 um give.

Every candidate on the front of least estimated area against noise at ss_hot, and the point that cells/preamp/choice.toml names, is built from its own sizes file in a folder of its own under build/search, six at a time, and the preamplifier's bounding box, ring included, is read from the built GDS. The offset is three sigma of the input-referred mismatch at tt, from the kit's hv mismatch coefficients (threshold 4.5 mV um and current factor 0.4 % um for the PMOS, 7 mV um and 0.5 % um for the NMOS, each divided by the square root of the gate area). It adds the four input devices and the mirror load, whose current mismatch is referred to the input through its current over the input device's gm. A tail mismatch changes both sides of its pair alike, so it moves the gain ratio of the pairs (counted in the gain error) and not the offset. The second stage and the follower are divided by the first stage's gain and are left out.

The table is written by ``make search``, and its first line names the commit of the run.

.. include:: preamp_search.rst

The table and the figures below come from ``make search`` at commit 0bb26fc. Of the 71442 points, 608 hold every budget, 29133 miss one, and 41701 cannot be sized, 34398 of them because no PMOS unit length of the point matches the two tails within 1 % at three sigma, and 7303 because the reference would need more than the four fingers of 10 um that a unit of the bias array may have. The front holds 11 candidates, and 12 were built with the committed point, which is not on the front. Five candidates of the front, all with the 1 kohm rppd unit and 34 nulling units, fail to build, because cells/compensation/layout.py refuses a row of nulling units wider than the capacitor's units side by side, and ``make search`` ends with exit status 1 for them.

Of the seven candidates built, the committed point has the least area, 30767 um2. Its estimate is 20791 um2, so the built preamplifier is 1.48 times the estimate, and over the built candidates of the front the ratio runs from 1.89 to 2.68. The estimate counts 1.5 times the gate area of every drawn transistor, the MIM units and the rppd units with their spacing, and leaves out the channels, the rings and the wells. The five candidates that fail to build have estimates of 17920 to 20320 um2, below the committed point's, so a candidate of less built area among them is not ruled out.

No candidate meets the stretch row of the noise efficiency factor. The best worst-corner NEF of the 608 is 7.88 (input 800/3, mirror 2 x 53/10 at a gm/ID of 4, PMOS unit length 3 um, IBIAS 4 uA, 27889 um2 estimated), against at most 6. In the mismatch model every one of the 608 meets the stretch row of the input offset.

Operating point
---------------

Node voltages from the points bench on the schematic, ``make characterise`` in the .ci/run of commit 0bb26fc. The corners are the three of the specification and the two crossings that the configuration adds, ss_cold (ss, 2.97 V, -40 C, rppd and MIM bcs) and ff_hot (ff, 2.97 V, 85 C, rppd and MIM wcs). Each tail device has VDD less TP across it, and each cascode TP less the pair's source.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - VDD
     - 3.30
     - 2.97
     - 3.63
     - 2.97
     - 2.97
   * - IBIAS (reference gate)
     - 2.476
     - 2.147
     - 2.808
     - 2.039
     - 2.254
   * - TP (tail drain)
     - 3.092
     - 2.736
     - 3.450
     - 2.788
     - 2.741
   * - PC (cascode gate)
     - 2.321
     - 1.966
     - 2.682
     - 1.905
     - 2.085
   * - SP, SF (pair sources)
     - 2.277
     - 2.077
     - 2.474
     - 2.248
     - 1.978
   * - X, Y (mirror)
     - 1.177, 1.186
     - 1.252, 1.261
     - 1.107, 1.115
     - 1.230, 1.238
     - 1.125, 1.134
   * - O2 (second stage)
     - 1.050
     - 0.919
     - 1.183
     - 0.747
     - 1.021
   * - OUT
     - 1.650
     - 1.486
     - 1.815
     - 1.485
     - 1.485
   * - supply current (uA)
     - 75.86
     - 75.81
     - 75.94
     - 75.76
     - 75.87

Specification
-------------

Every binding row of the specification is met on the extracted preamplifier at the five corners of the configuration and in 40 mismatch samples at tt, and the signoff run ends SIGNOFF PASS. The table gives every row on the schematic and on the extracted netlist side by side, as schematic / extracted. The extracted figures come from ``signoff run signoff/preamp.toml`` (``make``) in the .ci/run of commit 0bb26fc, and the schematic figures from ``signoff sim signoff/preamp.toml BENCH --schematic`` (``make datasheet``) at the same commit. The table is written by benches/preamp/rows.py, and its first line names the runs it read. The rows guard_ring, resistor_bodies and model_range count defects of the geometry bench and are 0 in that run.

.. include:: preamp_rows.rst

The least margins on the extracted netlist are those of noise, 2.706 uVrms at ss_hot against 3 uVrms, and of PSRR from VSS, 71.42 dB at ss_hot against 60 dB.

Both stretch rows are missed. The noise efficiency factor is 8.24 at ss_cold against 6, because the input pairs carry 48 of the 76 uA, and the current outside them and the inputs' flicker set the floor. The input offset reaches 1.011 mV at three sigma about the mean of the 40 samples against 1 mV, where the sizing's mismatch model gives 0.824 mV (``make search``, below). Both rows stand in signoff/pending with these figures.

.. figure:: preamp_bode.png

   Closed-loop gain and phase of the extracted preamplifier from INP - INN to OUT, with 30 pF on OUT, from the ac bench of the signoff run in the .ci/run of commit 0bb26fc, drawn by benches/preamp/plot.py (``make plots``).

.. figure:: preamp_noise.png

   Input-referred noise density of the extracted preamplifier from the noise bench of the same run, drawn by the same script.

The step bench applies a 1 mV differential step with 30 pF on OUT and times the output into a band of 0.1 % of its step, and the ringing row takes the peak-to-peak output from 20 us to 30 us after the step. The two rows back the peaking row, which an AC analysis cannot make fail for a loop that oscillates.

The configuration holds the three corners of the specification and two crossings of its ranges, ss_cold and ff_hot, on every signoff run. Four more crossings, in benches/preamp/crossings.toml, were run once outside CI on the extracted netlist with ``make crossings`` at commit 0bb26fc: ss at 3.63 V and -40 C, ff at 3.63 V and 85 C, both with rppd and MIM opposite to the transistors, ss at 85 C with rppd and MIM bcs, and ff at -40 C with rppd and MIM wcs. Every row holds there, with a least gain of 39.980 V/V, no peaking, at most 2.692 uVrms of noise, at least 109.2 dB of CMRR, at least 122.5 dB and 71.71 dB of PSRR from VDD and VSS, at most 75.92 uA and a settling time of at most 3.84 us.

Loop gain
---------

The loop bench splits the divider tap FB from the gates of pair F and injects the test signal between them, so the operating point does not move. It runs under ``signoff sim`` on the schematic with 30 pF on OUT, ``make characterise`` in the .ci/run of commit 0bb26fc.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 Hz (dB)
     - Crossover (kHz)
     - Phase margin (deg)
   * - tt
     - 81.5
     - 242
     - 69.5
   * - ss_hot
     - 77.2
     - 183
     - 71.1
   * - ff_cold
     - 84.9
     - 342
     - 67.1
   * - ss_cold
     - 80.7
     - 330
     - 66.5
   * - ff_hot
     - 78.5
     - 188
     - 71.7

Run times
---------

The .ci/run of commit 0bb26fc took 23 min 25 s on two cores (taskset), against the 60 minutes of CI, while ``make search``, ``make datasheet``, ``make crossings`` and the miller bench ran on the six other cores of the machine. Its signoff run of the preamp configuration took 680 s for the rows and 125 s for the faults. Each deck gives the solver a first guess of the operating point (.nodeset, from the points bench).

Input pairs
-----------

The cell input_pairs holds the four input devices as two common-centroid pairs, each in two rows of two-finger units in the order ABBA, 38 fingers a side in a row and the sides exchanged in the second row, in its own n-well with an n+ ring tied to the pair's source and an n+ tap between the rows. Every port leaves on a Metal3 riser in a channel at the cell's left edge, outside the wells, from the bottom edge to the top: SF, SP, X, Y, INN, INP, FB and VREF from the wells outwards. The drains of both pairs join on X and Y there. A p+ ring on VSS encloses both wells and the channel. The bulk of each pair is its source, which keeps the body effect off the source-gate voltage and leaves more headroom for the cascoded tail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, rings included (``make gds``)
     - 200.60 x 49.94 um, 10018 um2
   * - drawn input gate area (four devices of 750/2 um)
     - 6000 um2
   * - gate area over cell area (geometry bench)
     - 0.599
   * - DRC, LVS, extraction
     - clean
   * - devices
     - Magic's sg13g2::sg13_hv_pmos generator, listed in build/gds/input_pairs.devices.csv

The figures come from ``make gds`` and the signoff run in the .ci/run of commit 0bb26fc.

Feedback divider
----------------

The cell feedback holds R1 and R2 in one row of rppd units from rotip.resistor, all drawn from the unit of cells/preamp/sizes.toml (2.25 um wide, 17.13 um long, 2 kohm). R1 is 39 units in series from OUT to FB, split into two halves of 20 and 19 units, and R2 is two parallel strings of two units from FB to VREF, at the centre of the row. The units abut, share one SalBlock and one pSD, and are turned so that the heads of neighbours on one node are bridged on Metal1 and Metal2. The one node that crosses R2 runs on a Metal1 track above the row. FB and VREF leave the row next to R2, so that no strap that carries the divider current lies between R2 and its ports. A dummy unit at each end of the row is tied with both heads to the p+ ring on VSS. OUT, FB and VREF leave the cell as Metal3 bars at its top and bottom edges.

The unit length is solved by rotip.resistor from the kit's rppd model with its head resistance (a fit of R = a l + b from two ngspice runs). The layout stops when the solved length and the one in sizes.toml differ by more than one grid step of 10 nm, the step on which Magic's generator draws rppd lengths, and the geometry bench reads every rppd body back from the GDS and holds it to the solved unit (the project's row resistor_bodies, with the long_unit fault as its planted case).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included (``make gds``)
     - 120.93 x 24.05 um, 2908 um2
   * - resistor body area, dummies included
     - 1734 um2
   * - R1/R2 at the five corners (divider bench on the extracted feedback cell)
     - 39 at each, against 38.805 to 39.195
   * - R1/R2 in 40 samples at tt
     - 38.899 to 39.087
   * - DRC, LVS, extraction
     - clean
   * - devices
     - Magic's sg13g2::rppd generator with EXTBlock added over the body, listed in build/gds/feedback.devices.csv

The figures come from ``make gds`` and the signoff run in the .ci/run of commit 0bb26fc. The divider bench holds OUT 0.2 V above VREF and takes R1 and R2 from one operating point. The configuration extracts capacitance only, so the wire resistance of the straps is not in these figures.

Compensation
------------

The cell compensation holds the Miller capacitor, six cap_cmim units of 20 x 20 um from rotip.capacitor in a grid of three columns and two rows, and the nulling resistor, eighteen rppd units of the divider's unit in series from Y to Z in one row under the grid's lower row of plates. The top plates are joined on TopMetal1 and go to Z, which climbs from the resistor's last head through Metal3, Metal4 and Metal5 to a TopMetal1 strap. The bottom plates are joined on Metal5 and go to O2, the node of lower impedance, because they carry the larger parasitic to what lies below. Metal5 and TopMetal1 are used in this cell only, and the nulling resistor, whose wiring stays on Metal4 and below, is the only thing under the plates (tests/test_compensation.py holds both). Y and O2 leave at the bottom edge as Metal3 bars.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included (``make gds``)
     - 69.46 x 45.66 um, 3172 um2
   * - resistor body area
     - 771 um2
   * - Miller capacitance from O2 to Y at 1 kHz (miller bench, extracted compensation cell)
     - 3.636 pF at tt, 3.997 pF at ss_hot and ff_hot, 3.275 pF at ff_cold and ss_cold
   * - the same from the kit's area and perimeter terms, by hand
     - 3.619 pF (6 x (1.5 fF/um2 x 400 um2 + 0.04 fF/um x 80 um))
   * - nulling resistor
     - 18 units, 36 kohm
   * - DRC, LVS, extraction
     - clean
   * - devices
     - Magic's sg13g2::cap_cmim (``guard 0``) and sg13g2::rppd generators, listed in build/gds/compensation.devices.csv

The miller bench drives O2 and holds Y, so that only the path from O2 to Y carries the current it measures and the plates' capacitance to VSS is left out. Its figures come from ``signoff sim signoff/preamp.toml miller --corner CORNER`` at commit 0bb26fc, and the others from ``make gds`` and the signoff run in that commit's .ci/run. tests/test_compensation.py holds the bench's figure at tt to the hand figure within 2 %.

Mirrors and single devices
--------------------------

The cells nmos_load, pmos_bias and follower hold every transistor outside input_pairs. Their mirrors come from rotip.mirror, which draws whole units of one device, each unit as fingers that share their drain strips between source strips, so that the units of a row share sources and every row ends on the source. In a stacked device every finger is a series stack of its gates in one row. The end dummies have gate, source, drain and bulk on the source, which is the bulk, so LVS drops them. One row is a palindrome with the odd units in its middle, and two rows hold half of every branch each, the upper row the mirror image of the lower, so that every branch of even count has its centroid at the array centre. Every net is brought to a Metal1 jog beside the rows and leaves at the jog's foot as a Metal3 bar to the cell's bottom edge, so no port runs over a device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Drawn as
     - Bounding box, ring included
   * - nmos_load
     - mirror load MNMD1, MNMD2 (X diode) and MNMO1, MNMO2 (Y), stacks of two 27.80/10 um devices; second stage MN21, MN22, a stack of two 9.27/10 um devices; cascode-bias sink MNS and its diode MNSD, 7.19/3 um each
     - the load as A2 B2 B2 A2 in one row, the second stage and the sink beside it, bottoms aligned; a p+ ring on VSS
     - 284.92 x 11.52 um, 3281 um2
   * - pmos_bias
     - 18 units of the 24.29/3 um reference device: IBIAS 1, NB 1, TP 6, TF 6, O2 2, OUT 2; tail cascodes MPCP and MPCF, 6 units of 41.51/1 um each; cascode-bias diode MPCB, 2.29/1 um
     - the mirror in two rows of nine units of four fingers, the cascodes in a row above, MPCP at the left and MPCF at the right, and MPCB at the left end of that row; one n-well with an n+ ring on VDD and n+ taps between the rows for the latch-up distance, inside a p+ ring on VSS
     - 142.64 x 29.51 um, 4209 um2
   * - follower
     - the source follower MPF, 330.5/1 um
     - 34 fingers with OUT at both ends, in its own n-well with an n+ ring on OUT, inside a p+ ring on VSS
     - 53.28 x 13.05 um, 695 um2

The bounding boxes and offsets are printed by ``make gds`` at commit 0bb26fc, and all three cells are clean in DRC, LVS and extraction in the signoff run of that commit's .ci/run, whose geometry bench prints the offsets of the bias, load and sink branches again. The cascodes' offsets are printed by ``make gds`` only. Every branch of even count is at the centre. The odd ones are offset by the arrangement, as the table gives.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Branch
     - Offset from the mirror centre
   * - pmos_bias bias
     - IBIAS, NB
     - 4.41 um, half a row pitch down and up
   * - pmos_bias bias
     - TP, TF, O2, OUT
     - 0
   * - pmos_bias cascodes
     - SP, SF
     - 25.91 um left and right (one block a tail)
   * - nmos_load load
     - X, Y
     - 0
   * - nmos_load sink
     - NB, PC
     - 3.38 um left and right

MPCB is one finger of 2.29 um, so it has a dummy on VDD at its left only, and its right end is its own drain with no dummy. The reference and the NB unit cannot both sit at the centre, so each takes the middle of one row. Their offset is in the direction across the rows, and a gradient along the rows leaves them matched. The cascodes carry the tail currents without setting them, so their offset moves no current. PC and TP, TF leave pmos_bias as ports, TP and TF only so that the layout names the tail drains. The drawn gate area of pmos_bias is held to the sum of W L over its schematic's devices within 0.1 % by tests/test_mirror.py. Magic's generator draws finger widths on a 10 nm step, so a unit of 7.19 um in two fingers of 3.595 um is drawn 0.14 % wide.
