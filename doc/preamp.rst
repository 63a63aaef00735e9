Preamplifier
============

The preamplifier is a differential difference amplifier with a closed-loop gain of 40 V/V for nerve-cuff electrodes. Two matched PMOS pairs share one NMOS mirror load. Pair P takes the electrode inputs INP and INN, and pair F takes VREF and the feedback tap FB. The mirror output drives an NMOS common-source second stage, compensated by a cap_cmim Miller capacitor in series with an rppd nulling resistor, and a PMOS source follower in its own n-well drives OUT and the feedback divider. The gain is 1 + R1/R2, with R1 of 39 rppd units from OUT to FB and R2 of four units, two parallel strings of two, from FB to VREF.

Every branch is mirrored from IBIAS in a whole ratio of at most seven. The tails are cascoded. Their cascode gates come from a weak PMOS diode, fed by an NMOS sink that mirrors one unit of the reference. The diode is sized for 0.1 V across each tail device above its saturation voltage, and the sizing report gives 0.08 V to 0.10 V over the five corners, least at ff_cold and ss_cold.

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
     - electrode inputs, common mode at VREF
   * - VREF
     - input
     - mid-supply reference
   * - IBIAS
     - input
     - 4 uA reference current, sunk out of the cell
   * - OUT
     - output
     - VREF + 40 (INP - INN), loaded with 30 pF

Layout
------

.. figure:: preamp_layout.png

   The preamplifier as built by ``make gds`` at commit 73224ed, drawn by cells/preamp/picture.py (``make picture``), which names the GDS and the commit in the PNG's text chunks. The top row holds, from the left, feedback, input_pairs, pmos_bias, compensation and follower, and nmos_load lies below the channel.

The preamplifier is laid out whole by cells/preamp/layout.py from the six built cells, and preamp.sch instantiates the same six cells, so the schematic hierarchy is the layout hierarchy. Every port of the cells leaves at one edge as a Metal3 bar, so all cells face one channel. The top row holds feedback (turned over), input_pairs, pmos_bias, compensation (turned over) and follower, and nmos_load lies below the channel, turned by 180 degrees so that its ports face up and the X and Y jogs of its load lie under the X and Y risers of input_pairs. Every net of the channel has one Metal4 track, and every port drops to it on a Metal3 stub, so no channel wire passes over a cell. FB and VREF join feedback to the gates of pair F in a second channel above the top row. VSS joins the ring of every cell and the p+ ring around the whole preamplifier on a track of its own.

This floorplan differs from the plan's, which puts pmos_bias above input_pairs and feedback next to pair F. With every port of a cell on one edge, the plan's arrangement would need channels around input_pairs on three sides, and the single channel keeps one track a net with no wire over a device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included (``make gds``, commit 73224ed)
     - 453.81 x 123.33 um, 55968 um2, against at most 120000 um2
   * - bounding box before the search of least area (commit 820b00a)
     - 440.53 x 168.43 um, 74198 um2
   * - gate area, the sum of W L over the schematic's transistors (``make picture``)
     - 9511 um2, 0.170 of the cell area
   * - drains from the pairs to the mirror in the channel (X and Y)
     - 17.20 um each, mirror images about the centre of the two risers
   * - DRC, LVS with pins and device sizes, extraction
     - clean in the signoff run of the .ci/run of commit 73224ed, which ends SIGNOFF PASS
   * - faults of the configuration
     - all seven caught in that run: stale_sizes by rebuilt, input_finger by LVS of input_pairs and of the preamplifier (731.25 um against 750 um), ring_segment on input_pairs and on the preamplifier's ring by guard_ring (3 defects each), long_unit by resistor_bodies, and r1_short by gain_low (31.97 V/V at ss_hot)

The drains DP1 and DF1 join inside input_pairs on Y, and DP2 and DF2 on X, as the preamplifier joins them, so the cell brings out X and Y.

The wiring capacitance of the extracted preamplifier, summed over every coupling capacitor that the extraction gives a net, from the signoff run of the .ci/run of commit 73224ed:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Of which to VSS (fF)
     - To VDD (fF)
   * - X (DP2, DF2 and the mirror's gates)
     - 320.2
     - 164.3
     - 0
   * - Y (DP1, DF1, the mirror's output and the second stage's gate)
     - 244.8
     - 51.5
     - 0.04
   * - FB
     - 311.0
     - 19.0
     - 0
   * - SP, SF
     - 516.8, 503.4
     - 0
     - 8.9, 8.7
   * - O2
     - 210.9
     - 73.0
     - 4.2

X carries the gate bus of the mirror load along its row as well as the drains. The coupling from Y to VDD is 0.04 fF, far below the 1 pF that would cost 1.2 dB of PSRR from VSS.

Sizes
-----

The sizes are generated by cells/preamp/sizing.py from the gm/ID tables of the kit's hv devices, at the point of least built area that cells/preamp/choice.toml names, and accepted into cells/preamp/sizes.toml, which the schematic and the layouts read. The noise and headroom budgets are set at ss_hot. The table below is the accepted file, which ``make sizes`` at commit 73224ed rebuilds unchanged (the rebuilt check of the signoff run in that commit's .ci/run).

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
     - Units
     - Current (uA)
   * - input devices (four)
     - sg13_hv_pmos
     - 750/2, 40 fingers
     - 1
     - 12
   * - mirror load (two)
     - sg13_hv_nmos
     - 28.4/20
     - 1
     - 24
   * - second stage
     - sg13_hv_nmos
     - 9.47/20
     - 1
     - 8
   * - PMOS unit: reference, tails, second-stage load, follower source
     - sg13_hv_pmos
     - 24.29/3
     - 1, 6, 2, 2
     - 4 a unit
   * - tail cascode
     - sg13_hv_pmos
     - 41.51/1
     - 6
     - 24
   * - cascode bias diode
     - sg13_hv_pmos
     - 2.29/1
     - 1
     - 4
   * - cascode bias sink and its diode
     - sg13_hv_nmos
     - 7.19/3
     - 1
     - 4
   * - follower
     - sg13_hv_pmos
     - 330.5/1
     - 1
     - 8
   * - Miller capacitor
     - cap_cmim
     - 20/20
     - 9 in parallel, 5.4 pF
     -
   * - nulling resistor
     - rppd
     - 2.25/17.13
     - 18 in series, 36 kohm
     -
   * - R1, R2
     - rppd
     - 2.25/17.13
     - 39 in series, 2 x 2
     -

The rppd unit is the one of least area whose R1/R2 ratio sigma is 0.15 % or less under the kit's mismatch model (0.139 % by Monte Carlo, ``make sizes`` at commit 285305d).

The mirror load runs at a gm/ID of 3 at ss_hot with 568 um2 of gate a device, deeper in strong inversion and far smaller than the plan's first estimate of a gm/ID of 5 and 3000 um2 (design review DR2). Its noise stays inside the budget at every corner, 2.670 uVrms at ss_hot in the sizing's model against the design figure of 2.7 uVrms.

Least-area search
-----------------

cells/preamp/search.py (``make search``, outside CI) sizes every point of a grid through the steps of cells/preamp/sizing.py and keeps those that hold every budget of the sizing at the five corners of the configuration, with the design margins of the sizing: noise 2.7 uVrms, gain error within the 3 % band at three sigma with the droop of the closed-loop bandwidth at 10 kHz in it, 50 mV from saturation for every device, a phase margin of 60 degrees, the supply current and the area. The grid is the product of these values:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - input device width (40 fingers), length
     - 500, 750, 1000, 1250, 1500 um; 1, 2, 3 um
   * - mirror load gm/ID at ss_hot, length
     - 2, 2.5, 3, 4, 5, 6, 7; 8, 12, 16, 20, 26, 32 um
   * - PMOS unit length
     - 2, 3, 4 um
   * - IBIAS
     - 3, 4, 5 uA
   * - ratio of each tail to IBIAS
     - 2, 4, 6
   * - rppd unit
     - 1, 2, 4 kohm

The Miller capacitor's units follow from each point (the closed-loop bandwidth of 180 kHz at tt), and so does the nulling resistor (1/gm of the second stage). Odd tail ratios are left out because the mirror primitive centres at most two odd branches in its two rows, and IBIAS and NB are odd already. Of the 51030 points, 5809 hold every budget, 20651 miss one, and 24570 cannot be sized, all of them because no PMOS unit length of the point matches the two tails within 1 % at three sigma. No point falls outside the gm/ID tables.

Every candidate on the front of least estimated area against noise at ss_hot (28 candidates), and the point that cells/preamp/choice.toml names, is built from its own sizes file in a folder of its own under build/search, six at a time, and the preamplifier's bounding box, ring included, is read from the built GDS. The offset is three sigma of the input-referred mismatch at tt, from the kit's hv mismatch coefficients (threshold 4.5 mV um and current factor 0.4 % um for the PMOS, 7 mV um and 0.5 % um for the NMOS, each divided by the square root of the gate area). It adds the four input devices and the mirror load, whose current mismatch is referred to the input through its current over the input device's gm. A tail mismatch changes both sides of its pair alike, so it moves the gain ratio of the pairs (counted in the gain error) and not the offset. The second stage and the follower are divided by the first stage's gain of about 2300 and add about 1 uV.

The table is written by ``make search``, and its first line names the commit of the run.

.. include:: preamp_search.rst

The least built area is that of the committed point, 55968 um2, which is not on the front of estimated area. The area row of the signoff run reads the same 55968 um2 from the GDS of ``make gds``. At that point the sizing estimates 22219 um2, so the built preamplifier is 2.52 times the estimate. The estimate counts 1.5 times the gate area of every drawn transistor, the MIM units and the rppd units with their spacing, and leaves out the channel, the rings and the wells. Over the front the ratio runs from 2.69 to 4.16. It is largest for input devices of 1 um length, whose fingers of 25 to 37.5 um make input_pairs the tallest cell of the top row, so the estimate does not rank the candidates as their layouts do. The front holds mirrors at a gm/ID of 2.5 and 3 and none at 2, the lowest of the grid. The committed point is the accepted one, and ``make accept-sizes`` writes its sizes. Its built area is 18230 um2 below the 74198 um2 of the sizes before the search (commit 820b00a).

No candidate meets the stretch row of the noise efficiency factor. The best worst-corner NEF of the 5809 is 6.06 (input 1500/3, mirror 23.1/32 at a gm/ID of 2.5, IBIAS 3 uA, 40608 um2 estimated), against at most 6. In the mismatch model 5788 of the 5809 candidates meet the stretch row of the input offset, and the other 21 reach up to 1.027 mV. The front runs from 0.473 to 0.965 mV. These figures come from the enumeration of cells/preamp/search.py at commit 8d1c61e, whose counts and NEF are those of the table above, and the table's offset column predates the mirror term.

At the accepted point the model gives a sigma of 0.2736 mV (0.2326 mV from the input devices and 0.1440 mV from the mirror), or 0.821 mV at three sigma. A hand calculation from the kit's mismatch file gives 0.276 mV. The 40 extracted samples of the signoff run in the .ci/run of commit 1e1ebf6 give bounds of -0.7456 and 0.9238 mV at three sigma about their mean, so a sigma of 0.2782 mV and a mean of 0.089 mV, which the model does not hold because it has no systematic term. The stretch row is met on the extracted netlist.

Operating point
---------------

Node voltages from the points bench on the schematic, ``make characterise`` in the .ci/run of commit 73224ed. The corners are the three of the specification and the two crossings that the configuration adds, ss_cold (ss, 2.97 V, -40 C, rppd and MIM bcs) and ff_hot (ff, 2.97 V, 85 C, rppd and MIM wcs). Each tail device has VDD less TP across it, and each cascode TP less the pair's source.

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
     - 2.475
     - 2.147
     - 2.807
     - 2.038
     - 2.254
   * - TP (tail drain)
     - 3.097
     - 2.740
     - 3.457
     - 2.793
     - 2.747
   * - PC (cascode gate)
     - 2.329
     - 1.971
     - 2.691
     - 1.912
     - 2.092
   * - SP, SF (pair sources)
     - 2.277
     - 2.077
     - 2.474
     - 2.248
     - 1.978
   * - X, Y (mirror)
     - 1.177, 1.186
     - 1.250, 1.260
     - 1.110, 1.118
     - 1.233, 1.242
     - 1.123, 1.132
   * - O2 (second stage)
     - 1.050
     - 0.919
     - 1.183
     - 0.747
     - 1.021
   * - OUT
     - 1.650
     - 1.485
     - 1.815
     - 1.485
     - 1.485
   * - supply current (uA)
     - 75.83
     - 75.78
     - 75.90
     - 75.73
     - 75.84

Specification
-------------

Every binding row of the specification is met on the extracted preamplifier at the five corners of the configuration and in 40 mismatch samples at tt, and the signoff run ends SIGNOFF PASS. The table gives every row on the schematic and on the extracted netlist side by side, as schematic / extracted. The extracted figures come from ``signoff run signoff/preamp.toml`` (``make``) in the .ci/run of commit 73224ed, and the schematic figures from ``signoff sim signoff/preamp.toml BENCH --schematic`` (``make datasheet``) at the same commit. The table is written by benches/preamp/rows.py, and its first line names the runs it read.

.. include:: preamp_rows.rst

The least margins on the extracted netlist are those of PSRR from VSS, 67.82 dB at ss_hot against 60 dB, and of noise, 2.683 uVrms at ss_hot against 3 uVrms. The negative-supply gain through the Miller capacitor is of order one at 2.2 kHz, and only the loop gain rejects it. The stretch row of the noise efficiency factor is missed, 8.17 at ss_cold against 6, because the input pairs carry 48 of the 76 uA and the current outside them and the inputs' flicker set the floor. The stretch row of the input offset is met, 0.92 mV at three sigma against 1 mV. The extracted input devices are 40 fingers each with mismatch of their own, which averages to a lower offset than the schematic's single device of 40 fingers shows.

The step bench applies a 1 mV differential step with 30 pF on OUT and times the output into a band of 0.1 % of its step, and the ringing row takes the peak-to-peak output from 20 us to 30 us after the step. The two rows back the peaking row, which an AC analysis cannot make fail for a loop that oscillates.

The configuration holds the three corners of the specification and two crossings of its ranges, ss_cold (ss, 2.97 V, -40 C, rppd and MIM bcs) and ff_hot (ff, 2.97 V, 85 C, rppd and MIM wcs), on every signoff run. Four more crossings, in benches/preamp/crossings.toml, were run once outside CI on the extracted netlist with ``make crossings`` at commit 80ad235: ss at 3.63 V and -40 C, ff at 3.63 V and 85 C, both with rppd and MIM opposite to the transistors, ss at 85 C with rppd and MIM bcs, and ff at -40 C with rppd and MIM wcs. Every row holds there, with a least gain of 39.931 V/V, no peaking, at most 2.669 uVrms of noise, at least 109.0 dB of CMRR, 122.6 dB and 68.10 dB of PSRR from VDD and VSS, 75.91 uA at most and a settling time of 6.45 us at most.

Loop gain
---------

The loop bench splits the divider tap FB from the gates of pair F and injects the test signal between them, so the operating point does not move. It runs under ``signoff sim`` on the schematic with 30 pF on OUT, ``make characterise`` in the .ci/run of commit 73224ed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 Hz (dB)
     - Crossover (kHz)
     - Phase margin (deg)
   * - tt
     - 81.4
     - 164
     - 76.1
   * - ss_hot
     - 77.2
     - 123
     - 77.0
   * - ff_cold
     - 84.7
     - 232
     - 74.6
   * - ss_cold
     - 82.0
     - 223
     - 73.9
   * - ff_hot
     - 78.5
     - 127
     - 77.7

Both plots are written by benches/preamp/plot.py (``make plots``) from the bench output of the last signoff run, and each PNG names the script, the run folder and the commit in its text chunks.

Run times
---------

One run of each deck on the extracted preamplifier, on one core (taskset), measured as the time of ``signoff sim signoff/preamp.toml BENCH --corner tt --samples 40`` at commit 36d402d: ac 1.43 s, noise 1.09 s and step 4.70 s over 41 runs each, and op 0.80 s over its 81 runs, against 5 s a run. The noise and op runs shared the machine with a run of ``make search`` on the other cores. Each deck gives the solver a first guess of the operating point (.nodeset, from the points bench). With the first guess of the sizes before the search, 0.06 V off the pair sources of the accepted sizes, step took 5.01 s a run at commit 80ad235, and without any first guess the ac deck took 6.3 s a run at commit 3f61d8a, because each of its four analyses went through gmin stepping to find the operating point of the extracted netlist. The whole .ci/run of commit 4a2bcd3, on two cores (taskset), took 4 min 13 s against the 60 minutes of CI, the .ci/run of commit 2bafb44 took 3 min 17 s on eight cores shared with a run of ``make search``, and that of commit 73224ed took 2 min 9 s on eight cores.

Input pairs
-----------

The cell input_pairs holds the four input devices as two common-centroid pairs, each folded into two rows of twenty fingers with the sides exchanged between the rows, in its own n-well with an n+ ring tied to the pair's source and an n+ bar between the rows. Every port leaves on a Metal3 riser in a channel at the cell's left edge, outside the wells, from the bottom edge to the top: SF, SP, X, Y, INN, INP, FB and VREF from the wells outwards. The drains of both pairs join on X and Y there, and the channel adds 11.4 um to the cell's width. A p+ ring on VSS encloses both wells and the channel. The bulk of each pair is its source, which keeps the body effect off the source-gate voltage. At ss_hot this leaves 0.89 V between VDD and the pair's source for the cascoded tail, and 0.72 V at the slow and cold crossing, against 0.61 V and 0.50 V with the bulk at VDD (benches/input_pairs/run_headroom.sh, at the accepted sizes and commit 80ad235). The bench's solve with the bulk at VDD ends 14 uA off the drain current of 12 uA at ss_hot and 17 uA off at ff_hot, so its figures with the bulk at VDD at those two corners are not settled. The pair sources that the points bench finds in the whole amplifier agree with that bench within 1 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, rings included (``make gds``, commit 73224ed)
     - 114.92 x 85.46 um, 9821 um2
   * - drawn input gate area (four devices of 750/2 um)
     - 6000 um2
   * - gate area over cell area (geometry bench, signoff run of commit 73224ed)
     - 0.611
   * - DRC, LVS, extraction
     - clean in the signoff run of commit 820b00a
   * - devices
     - Magic's sg13g2::sg13_hv_pmos generator, listed in build/gds/input_pairs.devices.csv

Feedback divider
----------------

The cell feedback holds R1 and R2 in one row of rppd units from rotip.resistor, all drawn from the unit of cells/preamp/sizes.toml (2.25 um wide, 17.13 um long, 2 kohm). R1 is 39 units in series from OUT to FB, split into two halves of 20 and 19 units, and R2 is two parallel strings of two units from FB to VREF, at the centre of the row. The units abut, share one SalBlock and one pSD, and are turned so that the heads of neighbours on one node are bridged on Metal1 and Metal2. The one node that crosses R2 runs on a Metal1 track above the row. FB and VREF leave the row next to R2, so that no strap that carries the divider current lies between R2 and its ports. A dummy unit at each end of the row is tied with both heads to the p+ ring on VSS. OUT, FB and VREF leave the cell as Metal3 bars at its top and bottom edges.

The unit length is solved by rotip.resistor from the kit's rppd model with its head resistance (a fit of R = a l + b from two ngspice runs). The layout stops when the solved length and the one in sizes.toml differ by more than one grid step of 10 nm, the step on which Magic's generator draws rppd lengths, and the geometry bench reads every rppd body back from the GDS and holds it to the solved unit (the project's row resistor_bodies, with the long_unit fault as its planted case).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included (``make gds``, commit 8079a1d)
     - 120.93 x 24.05 um, 2908 um2
   * - resistor body area, dummies included
     - 1734 um2
   * - R1, R2 at tt (divider bench on the extracted cell)
     - 78.003 kohm, 2.0001 kohm
   * - R1/R2 at the five corners
     - 39.000 at each, against 38.805 to 39.195
   * - R1/R2 in 40 samples at tt
     - 38.899 to 39.087, sigma 0.0405 (0.104 %)
   * - DRC, LVS, extraction
     - clean in the signoff run of commit 8079a1d
   * - devices
     - Magic's sg13g2::rppd generator with EXTBlock added over the body, listed in build/gds/feedback.devices.csv

The divider bench holds OUT 0.2 V above VREF and takes R1 and R2 from one operating point. The ratio figures come from the signoff run of commit 8079a1d and from ``signoff sim signoff/preamp.toml divider`` at that commit. The wire resistance of the straps is not extracted (the configuration extracts capacitance only). By hand, the longest strap that carries divider current between a resistor and a port, R2's VREF track of three unit pitches (8.6 um of 0.8 um Metal1 at 110 mohm a square, the sheet resistance of the kit's Magic extraction rules), is 1.2 ohm in series with one of the two 4 kohm strings, which moves R1/R2 by 0.015 %.

Compensation
------------

The cell compensation holds the Miller capacitor, nine cap_cmim units of 20 x 20 um from rotip.capacitor in a grid of three by three, and the nulling resistor, eighteen rppd units of the divider's unit in series from Y to Z. The resistor takes the free slots of the grid's top row where they hold it, and a row of its own above the grid where, as here, the grid is full. The top plates are joined on TopMetal1 and go to Z, which climbs from the resistor's last head through Metal3, Metal4 and Metal5 to a TopMetal1 strap onto the plate below it. The bottom plates are joined on Metal5 and go to O2, the node of lower impedance, because they carry the larger parasitic to the substrate. Metal5 and TopMetal1 are used in this cell only, and no wire runs under a MIM (a test of the built cells holds both). The resistor's dummies are tied upwards to the ring, away from the plates. Y leaves at the top edge and O2 at the left edge as Metal3 bars.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bounding box, ring included (``make gds``, commit 73224ed)
     - 69.46 x 88.21 um, 6127 um2
   * - Miller capacitance from O2 to Y at 1 kHz (miller bench, extracted cell)
     - 5.447 pF at tt, 5.989 pF at ss_hot, 4.906 pF at ff_cold
   * - the same from the kit's area and perimeter terms
     - 5.429 pF at tt, and 18.1 fF of extracted coupling from O2 to Z
   * - bottom plate (O2) to VSS, from the extraction
     - 38.3 fF
   * - top plate (Z) to VSS, from the extraction
     - 12.6 fF
   * - nulling resistor
     - 18 units, 36 kohm at tt
   * - DRC, LVS, extraction
     - clean in the signoff run of commit 73224ed
   * - devices
     - Magic's sg13g2::cap_cmim (``guard 0``) and sg13g2::rppd generators, listed in build/gds/compensation.devices.csv

The miller bench drives O2 and holds Y, so that only the path from O2 to Y carries the current it measures and the plates' capacitance to VSS is left out. Its figures come from ``signoff sim signoff/preamp.toml miller`` at commit 2bafb44, and the parasitics from the extraction of the signoff run in that commit's .ci/run.

The signoff run of the preamp configuration, with input_pairs, feedback and compensation and four faults, took 98 s on two cores (taskset) at commit 8079a1d.

Mirrors and single devices
--------------------------

The cells nmos_load, pmos_bias and follower hold every transistor outside input_pairs. Their mirrors come from rotip.mirror, which draws whole units of one device, each unit as fingers that share their drain strips between source strips, so that the units of a row share sources and every row ends on the source. The end dummies have gate, source, drain and bulk on the source, which is the bulk, so LVS drops them. One row is a palindrome with the odd units in its middle, and two rows hold half of every branch each, the upper row the mirror image of the lower, so that every branch of even count has its centroid at the array centre. Every net is brought to a Metal1 jog beside the rows and leaves at the jog's foot as a Metal3 bar to the cell's bottom edge, so no port runs over a device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Drawn as
     - Bounding box, ring included
   * - nmos_load
     - mirror load MNMD (X diode) and MNMO (Y), 28.4/20 um each; second stage MN2, 9.47/20 um; cascode-bias sink MNS and its diode MNSD, 7.19/3 um each
     - the load as A2 B2 B2 A2 in one row, the second stage as two fingers with VSS outside, the sink as two units side by side; a p+ ring on VSS
     - 321.12 x 11.67 um, 3746 um2
   * - pmos_bias
     - 18 units of the 24.29/3 um reference device: IBIAS 1, NB 1, TP 6, TF 6, O2 2, OUT 2; tail cascodes MPCP and MPCF, 6 units of 41.51/1 um each; cascode-bias diode MPCB, 2.29/1 um
     - the mirror in two rows of nine units of two fingers, the cascodes in a row above as one block a tail of four fingers a unit, and MPCB at the left end of that row; one n-well with an n+ ring on VDD and n+ taps between the rows for the latch-up distance, inside a p+ ring on VSS
     - 94.52 x 45.13 um, 4266 um2
   * - follower
     - the source follower MPF, 330.5/1 um
     - 22 fingers with OUT at both ends, in its own n-well with an n+ ring on OUT, inside a p+ ring on VSS
     - 36.72 x 18.35 um, 674 um2

The areas come from ``make gds`` at commit 73224ed, and all three cells are clean in DRC, LVS and extraction in the signoff run of that commit's .ci/run. The offsets of the mirrors come from the geometry bench of that run, and the cascodes' offset, which the bench does not print, from the drawn pmos_bias of commit d5adc72, whose sizes the search left unchanged. The geometry bench prints the centroid offset of every branch of the mirrors from the drawn gates. Every branch of even count is at the centre. The odd ones are offset by the arrangement, as the table gives.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Branch
     - Offset from the mirror centre
   * - pmos_bias bias
     - IBIAS, NB
     - 7.445 um, half a row pitch down and up
   * - pmos_bias bias
     - TP, TF, O2, OUT
     - 0
   * - pmos_bias cascodes
     - SP, SF
     - 17.63 um left and right (one block a tail)
   * - nmos_load load
     - X, Y
     - 0
   * - nmos_load sink
     - NB, PC
     - 3.38 um left and right

MPCB is one finger of 2.29 um, too narrow to split into two fingers with room for its two buses, so it has a dummy on VDD at its left only, and its right end is its own drain with no dummy. The reference and the NB unit cannot both sit at the centre, so each takes the middle of one row. Their offset is in the direction across the rows, and a gradient along the rows leaves them matched. The cascodes carry the tail currents without setting them, so their offset moves no current. PC and TP, TF leave pmos_bias as ports, TP and TF only so that the layout names the tail drains. The drawn gate area of pmos_bias is held to the sum of W L over its schematic's devices within 0.1 % by tests/test_mirror.py. Magic's generator draws finger widths on a 10 nm step, so a unit of 7.19 um in two fingers of 3.595 um is drawn 0.14 % wide.

The signoff run of the preamp configuration, with the six cells and four faults, took 93 s on two cores (taskset) at commit d5adc72.
