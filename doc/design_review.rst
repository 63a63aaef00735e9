Design review
=============

The plan and the locked specification were reviewed before any design work, which gave the findings DR1 to DR11. A second review added the cases SR1 and SR2, which were run on the preamplifier's schematic. Each entry below gives the failing case and the fix as the review gave them, and the test or run of this project that covers it. Every figure of the last column names the run that made it. A finding whose part is not built yet says so, and the part stands in signoff/pending until it is.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 26 22 18

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - Rows with samples are judged at tt only
     - high
     - A row with 40 samples and no corner list runs 40 times at tt and never at ss_hot or ff_cold, so noise and droop at ss_hot and peaking at ff_cold go unseen.
     - Every circuit row stands twice in the lock, at the three corners and with the suffix _mc in 40 samples at tt.
     - The lock itself, compared with the shared lock beside the project by the lock check of every signoff run where that lock exists, as it does in CI. In a bare clone without it the lock check is N/A and compares nothing. Also the preamp configuration's report, which holds every circuit row on the schematic at tt, ss_hot and ff_cold, at the two crossings that the configuration adds, and the _mc twins in 40 samples at tt.
   * - DR2
     - The mirror load's operating point breaks the noise budget
     - high
     - A 100/1 um NMOS mirror near a 0.65 V gate runs in weak inversion and adds 8.9 uVrms at the input.
     - The mirror runs in strong inversion at a gm/ID of 5 or less with 3000 um2 of gate or more, budgeted at 0.9 uVrms.
     - cells/preamp/sizing.py first picked the shortest mirror length that gave 3000 um2 at a gm/ID of 5 or less (26 um at 119.8 um wide, commit 285305d). The least-area search of cells/preamp/search.py then treated the floor and the gm/ID of 5 as a first estimate and let the noise budget at every corner decide. The accepted mirror is 28.4/20 um at a gm/ID of 3, with 568 um2 of gate. At ss_hot the sizing gives it 1.31 uVrms, over the plan's budget of 0.9 uVrms, and the total, 2.67 uVrms with 2.24 uVrms from the input devices and 0.61 uVrms from the divider, stays within the sizing's design target of 2.7 uVrms (``make sizes`` in the .ci/run of commit 73224ed). tests/test_sizing.py and tests/test_search.py hold the budgets, with cases just past them. The noise row holds on the extracted preamplifier at every corner, 2.683 uVrms at ss_hot against 3, in the signoff run of that .ci/run.
   * - DR3
     - A one-unit R2 breaks the gain rows under mismatch
     - high
     - R2 as one 0.5 um rppd unit has a 1.4 % mismatch sigma, so a gain sample falls outside 38.8 to 41.2 V/V with a probability near 70 %.
     - The unit is sized for a ratio sigma of 0.15 % or less, and R2 is four units in two strings of two.
     - rotip/rppd.py sizes the unit from the kit's mismatch model by Monte Carlo (2.25 um by 17.13 um, ratio sigma 0.139 % in ``make sizes``), and tests/test_rppd.py compares the ratio sigma with a 40-sample Monte Carlo of the divider. The cell feedback draws R2 as two strings of two units at the centre of its row, and the project's rows divider_ratio and divider_ratio_mc hold R1/R2 of the extracted cell within 0.5 % of 39 at every corner and in 40 samples: 39.000 at each corner and 38.899 to 39.087 in the samples (sigma 0.104 %) in the signoff run of commit 8079a1d. The gain rows of the laid-out preamplifier wait for its layout.
   * - DR4
     - The sign-off runs do not fit the CI time budget
     - high
     - Six decks at three corners and in 40 samples make about 300 runs of 10 s.
     - The ac, noise and op decks are merged to 129 runs, and one extracted run must take 3 s or less.
     - The ac, noise, op and step decks make 220 runs a signoff run, five corners and 40 samples each, with op twice at each sample for its two supplies. One run on the extracted preamplifier takes 1.43 s (ac), 1.09 s (noise), 0.80 s (op) and 4.70 s (step) on one core, timed with ``signoff sim`` at commit 36d402d as doc/preamp.rst gives, against the 5 s of LR3.
   * - DR5
     - The rebuilt check of sizes.toml compares the file with itself
     - medium
     - ``make sizes`` rewrote the committed file in place, and a garbled file fell back to the kit's default sizes.
     - Sizing writes build/sizes, ``make accept-sizes`` copies, and the rebuilt entry compares the two. A missing or garbled file stops the build.
     - ``make sizes`` writes build/sizes/preamp.toml, ``make accept-sizes`` copies it, and the rebuilt entry of the preamp configuration compares the two, with the stale_sizes fault as its planted case. tests/test_input_pairs.py, tests/test_sizing.py and tests/test_netlist.py hold a missing, an empty, a garbled and a short sizes file to an error that names the file and the key.
   * - DR6
     - The S-folded pair is not common-centroid
     - medium
     - A B B A folded into two rows walked in alternate directions puts side A a finger pitch off centre.
     - Row k+1 is row k with the sides exchanged, a cross-quad, and each row is symmetric by itself.
     - tests/test_primitives.py: two rows of two fingers a side read from the built GDS with both centroids at the array centre, and rows of whole ABBA groups symmetric. The geometry bench of the preamp configuration prints centroid_offset_nm of both input pairs from the built cell, with its own cases in tests/test_checks.py. The ccpair block's centroid row and its swapped-finger fault are not built yet.
   * - DR7
     - A deleted input finger can pass LVS
     - medium
     - A 1000 um device in 100 fingers loses 1 % with one finger deleted, within the LVS tolerance.
     - An input device has at most 40 fingers, 2.5 % each.
     - tests/test_input_pairs.py: every input finger of the built cell is 2.5 % of its device or more, and 41 fingers are refused. The input_finger fault of the preamp configuration deletes the end finger of INP, and lvs refuses 731.25 um against 750 um (one of 40 fingers, 2.5 %) in the faults check of the signoff run in the .ci/run of commit 1e1ebf6. tests/test_faults.py holds the patch to what its comment says it deletes.
   * - DR8
     - The xschem netlist has no .subckt line for the cell
     - medium
     - The kit's xschemrc writes the top .subckt and .ends as comments.
     - The project's xschemrc sets ``lvs_netlist 1``.
     - tests/test_netlist.py: the netlist starts with ``.subckt input_pairs`` and the ports in symbol order. LVS of input_pairs in every signoff run.
   * - DR9
     - The noise efficiency stretch row is out of reach at this current split
     - low
     - With 30 uA outside the input pairs, NEF is 6.55 at best and 6.9 to 7.7 with a realistic mirror.
     - None to the row, which is stretch. The sizing code explores more input area and less overhead current.
     - The sizing prints the NEF at every corner from its noise budget, 7.32 to 8.33 over the five corners of the configuration, and the noise bench measures 7.38 to 8.34 on the schematic (``make``, commit 285305d). The stretch row stays missed and stands as stretch:preamp:noise_efficiency in signoff/pending.
   * - DR10
     - The resistor formula misses the model's second width offset
     - low
     - A 23-square resistor solved with the plain formula simulates 1.1 % low.
     - The resistor primitive fits R = a l + b from two runs of the kit model and inverts it.
     - rotip/resistor.py solves every unit length with rotip/rppd.py's fit of R = a l + b from two runs of the kit model, and never with the sheet formula. tests/test_resistor.py holds a solved one-square resistor within 0.2 % of its target in a fresh simulation and the same resistor without b more than 5 % off, and tests/test_feedback.py holds the extracted unit within 1 % of a hand calculation from the kit's sheet resistance, end resistance and width offsets. The resistor block's rows and its head_term fault are not built yet.
   * - DR11
     - A 24 uA tail from a 5 uA reference is no integer mirror ratio
     - low
     - 24 / 5 needs 5:24 units, outside ratios of 1:1 to 1:7.
     - IBIAS is 4 uA and every branch is an integer multiple of at most 7.
     - tests/test_sizing.py: ratios of 0, 8 and 2.5 are refused and the branches add up to 76 uA. The cascode bias of the tails needs an nmos sink, so the bias tree has one more branch of one unit than the plan's table.

Cases of the second review
--------------------------

Both cases hold for the plan. Each was run on the preamplifier's schematic, and each now stands as rows of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Case
     - Rule for the part
     - Status
   * - SR1
     - The crossings run only the shortest bench. The bias cell's shortest bench is ``op``, which solves for the on state, so a bias cell stuck at zero current at ss and -40 C passes, and the preamplifier's gain, noise and peaking are never seen at slow and cold or with rppd and MIM opposite to the transistors.
     - Every bench of each block, start-up included, runs once at each crossing, and its figures are held to the block's locked limits.
     - Fixed for the preamplifier: signoff/preamp.toml adds the corners ss_cold (ss, 2.97 V, -40 C, rppd and MIM bcs) and ff_hot (ff, 2.97 V, 85 C, rppd and MIM wcs), so every bench of every signoff run is held to the locked limits there too. The bias cell is not built yet, and the reason of its locked row bias:spec:startup* carries the rule.
   * - SR2
     - The peaking row is the only stability check. An AC analysis linearises about the operating point, so a loop with gain 1000 and three poles at 100 kHz peaks by only 0.8 dB and passes, although it oscillates near 173 kHz.
     - A transient row at every corner and sample: after a small input step with 30 pF on OUT, the output settles to its final value within a stated error by a stated time.
     - Fixed: the step bench of the preamp configuration applies a 1 mV differential step, and the project's rows peaking_settle (within 0.1 % of the step in 20 us) and peaking_ringing (at most 10 uV peak to peak from 20 us to 30 us after the step) hold it at every corner and in 40 samples. tests/test_benches.py shows a first-order stand-in settling in tau ln(1000) and an lc stand-in that rings on failing both.

Findings of the layout review
-----------------------------

The Layout section of the plan was reviewed once, against the requirements and the whole plan, with the schematic's figures and simulations on copies. The plan was fixed for each finding below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 26 22 18

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - The Miller capacitor cannot be wired without TopMetal1
     - medium
     - A cap_cmim's top plate is reached only from TopMetal1 through TopVia1, so with TopMetal1 banned none of the ten units could be wired.
     - Metal5 and TopMetal1 are allowed in compensation only, with the bottom plates on O2, the top plates on Z and no other wire under the array.
     - The cell compensation, clean in DRC, LVS and extraction in the signoff run of commit 8079a1d. tests/test_compensation.py holds every extracted top plate on Z and bottom plate on O2, Metal5, TopMetal1 and MIM in compensation only, and no Activ, poly or Metal1 to Metal4 under a MIM. The extracted bottom plate has 43.2 fF to VSS.
   * - LR2
     - End dummies on a drain diffusion become an extra device in LVS
     - medium
     - In ABBA with one finger a letter the end dummies share a drain, so with gate, source and bulk on VSS they are a device from that drain to VSS that the schematic lacks.
     - Every end dummy is tied with all four terminals to the net of the diffusion it shares, and a device that would end a row on a drain is drawn as drain-sharing groups (A2 B2 B2 A2).
     - rotip.mirror ties every end dummy with all four terminals to the row's source, its bulk, and draws every unit with its drains between sources. nmos_load draws the load as A2 B2 B2 A2 and the second stage as two fingers with VSS outside, and passes LVS in the signoff run of commit d5adc72. tests/test_mirror.py reads the extracted nmos_load, pmos_bias and follower and finds every device that no schematic device explains with its four terminals on one net.
   * - LR3
     - The extracted preamplifier is slower than the plan's 3 s a run
     - medium
     - With every cell extracted finger by finger, the ac deck took 4.1 to 5.2 s a run on one core, and four decks at five corners and in 40 samples make 180 runs.
     - The limit is 5 s a run, measured, so that 180 runs stay within 8 minutes on two cores.
     - doc/preamp.rst gives one run of each deck on the extracted preamplifier on one core at commit 36d402d: ac 1.43 s, noise 1.09 s, op 0.80 s and step 4.70 s. The decks give the solver a first guess of the operating point, without which the ac deck took 6.3 s a run at commit 3f61d8a.
   * - LR4
     - The drawn input_pairs breaks the wiring rules of the floorplan
     - low
     - Its ports are Metal3 bars 52.5 um long over eight active input fingers, and SP lies under SF on one track.
     - Ports leave every cell as Metal3 bars at the cell edge, outside the end dummies, and input_pairs gets a channel on its left edge for SP, SF, X and Y.
     - Every cell brings its ports out as Metal3 bars at the cell edge, over no device, which tests/test_mirror.py and tests/test_follower.py hold for the mirror cells and the follower. input_pairs brings its ports out on risers in a channel at its left edge, X and Y among them, and the preamplifier's wires run in channels only, which tests/test_preamp_layout.py holds: no top-level Metal3 or Metal4 over a gate of input_pairs, nmos_load or pmos_bias.
   * - LR5
     - pmos_bias was one unit short
     - low
     - The plan listed 17 PMOS units, but the schematic has an 18th that feeds the cascode-bias NMOS diode.
     - pmos_bias holds 18 units and the current table sums to 76 uA.
     - pmos_bias draws the 18 units in two rows of nine and passes LVS against its schematic of 18 units in the signoff run of commit d5adc72.
   * - LR6
     - The datasheet lagged the design
     - low
     - doc/preamp.rst kept nine Miller units, 40 input fingers and the old floorplan.
     - Every figure rerun at commit 0bb26fc, with VREF's source and the input range stated.
     - doc/preamp.rst

Findings of the third review
----------------------------

The plan's sections on the model range, the compact floorplan and the later blocks were reviewed once against the requirements and the locked rows, with each case worked on the kit models. None of the parts that these findings cover is built yet, so none is covered by a test or run of this project. Each stays open until the part that covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - BR1
     - Fingers of at most 10 um and the 40-finger cap of DR7 limit an input device to 400 um, which puts the preamplifier's noise near 2.95 uVrms at ss_hot, over the sizing's design figure of 2.7 uVrms.
     - high
     - An input device may have up to 80 fingers. The kit's netgen setup compares sg13_hv_pmos widths within 1 %, so one deleted finger of 75 (1.33 %) still fails LVS.
     - the input_finger fault on the in-range preamplifier, and the noise row
     - open: the input devices are drawn in 40 fingers of 18.75 um, outside the model range
   * - BR2
     - The start-up's weak pull-up as one 0.3/10 um hv PMOS carries 5.05 uA at ff_cold, more than the 4 uA reference, so the start-up never turns off.
     - medium
     - The pull-up is a stack or a current that the core sets, its area counted, and the leftover start-up current is printed and held at 10 % of the reference or less.
     - the bias cell's start-up bench and its leftover current figure
     - open: the bias cell is not built (signoff/pending)
   * - BR3
     - An odd N in two rows is never centred (N = 3 as ABA over BAB leaves each side h/6 off centre), and N = 1 leaves h/2.
     - medium
     - An odd N of 3 or more is one row of 2N + 1 positions with a centre dummy, and N = 1 is refused.
     - the common-centroid pair's centroid test for N = 1 to 40
     - open: the common-centroid pair block is not built (signoff/pending)
   * - BR4
     - Wires that cross the compensation array, and a MIM that may cover any cell but the input pairs, contradict the rule that no wire runs under the capacitor and let metal cover one side of the mirror load or the tails.
     - low
     - The MIM may cover only the follower, the feedback array or its own nulling resistor, and wires cross only the follower and the feedback array.
     - the compact floorplan's layout test of wires and MIM
     - open: the compact floorplan is not drawn. In the present one the MIM lies inside compensation only, and tests/test_preamp_layout.py holds no top-level Metal3 or Metal4 over a gate of input_pairs, nmos_load or pmos_bias
   * - BR5
     - At the crossing of ss at 85 C with bcs resistors the bias current rises by about 38 %, which puts the front end near 116 uA against the 120 uA supply row.
     - low
     - The front end's supply row is run at that crossing as well.
     - the front end's supply row at that crossing
     - open: the front end is not built (signoff/pending)

