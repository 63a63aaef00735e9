# Rotip

Rotip is a Python library of layout primitives for the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and the cells of a nerve-cuff electroneurogram recording front end built from them. Area is the figure of merit, so every primitive reports its own area and drawn gate area, and every cell is held to an area limit.

The first block is the preamplifier, an indirect-current-feedback instrumentation amplifier after the second chapter of Custom ASIC for Electroneurographic Recording Using Nerve Cuff Electrodes (Simon Fraser University, 2003). It is laid out whole from six cells and signed off on its extracted netlist at every corner and in 40 mismatch samples (doc/preamp.rst). `input_pairs` holds the two matched PMOS pairs as folded common-centroid arrays inside guard rings, `feedback` the rppd divider R1/R2, `compensation` the Miller capacitor of cap_cmim units with its rppd nulling resistor, `nmos_load` the mirror load, the second stage and the cascode-bias sink, `pmos_bias` the 18-unit PMOS mirror from IBIAS with the tail cascodes, and `follower` the PMOS source follower. Each cell is also clean in DRC and LVS alone. The primitives `rotip.resistor`, `rotip.capacitor` and `rotip.mirror` draw their arrays.

## Use

    make          # device layouts, cell layouts, netlists, then signoff on every configuration
    make test     # the library's own tests

Both set up a virtual environment in build/venv from requirements.txt on first use, and work with an empty HOME. Built files go to build/ and are never committed.

| target | writes |
|---|---|
| `make lut` | build/lut/DEVICE_CONDITION.npz and DEVICE_stackK_CONDITION.npz, gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and of series stacks of 2 to 4 of them, from DC sweeps in ngspice, every device inside the model range |
| `make sizes` | build/sizes/preamp.toml, and the budgets of the preamplifier at every corner |
| `make accept-sizes` | cells/preamp/sizes.toml, a copy of build/sizes/preamp.toml |
| `make search` | build/search/candidateN, the preamplifier built from every candidate of least area against noise, and doc/preamp_search.rst, their built areas, outside CI |
| `make devices` | build/devices/*.gds, drawn by Magic's sg13g2 generators in one batch run |
| `make gds` | build/gds/CELL.gds and build/gds/CELL.devices.csv, which names the generator of every device, and build/gds/preamp.gds, the whole preamplifier placed and wired from the built cells |
| `make netlists` | build/netlist/CELL.spice, written by xschem with `lvs_netlist 1` |
| `make signoff` | build/signoff/NAME/report.json, from `signoff run signoff/NAME.toml` |
| `make characterise` | loop gain and operating points of the preamplifier at every corner, from `signoff sim`, for the datasheet |
| `make plots` | doc/preamp_bode.png and doc/preamp_noise.png, from the bench output of the last signoff run |
| `make datasheet` | doc/preamp_rows.rst, every row on the schematic (from `signoff sim --schematic`) beside the extracted figures of the last signoff run |
| `make crossings` | every bench once on the extracted netlist at the four crossings of benches/preamp/crossings.toml that the configuration leaves out, outside CI |
| `make picture` | doc/preamp_layout.png, a picture of build/gds/preamp.gds, and the preamplifier's area and gate area |

Device sizes live in cells/preamp/sizes.toml, which the schematics and layouts read. It is written by the sizing code in cells/preamp/sizing.py at the point that cells/preamp/choice.toml names, which `make search` measures on built layouts, and changes only through `make accept-sizes`, and signoff's rebuilt check holds it equal to a fresh `make sizes`. A missing or garbled sizes file, or one that lacks a key, stops the build with an error that names the file and the key.

## Tools

The project needs these tools on PATH, with the ihp-sg13g2 kit under PDK_ROOT:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction and the testbenches |
| Magic | device layouts from the kit's generators |
| xschem | schematics and LVS netlists |
| KLayout, with the `klayout` Python module | cell layouts and the project's own layout checks |
| ngspice | testbenches |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not met or not built yet, with its reason.

The Python packages are those of requirements.txt, from PyPI: klayout, numpy, spicelib (which runs ngspice for the device tables), matplotlib and pillow (the datasheet's plots and layout picture) and pytest. Every package that the project uses is served there, so none is replaced.

## Layout

| path | contents |
|---|---|
| rotip/ | the primitive library, one primitive a module |
| cells/CELL/ | schematic, symbol and layout.py of each cell; cells/preamp/sizes.toml |
| benches/ | ngspice testbenches |
| signoff/ | NAME.toml, the locked NAME.limits.toml copies, and pending |
| tests/ | pytest files, cases/, fixtures/ and faults/ |
| doc/ | datasheets and the design review table |
