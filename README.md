# diopter-sizer

diopter-sizer is a gm/ID sizing tool written in Tcl for broadband amplifiers on IHP SG13G2. We prove it on the front end of a 10 Gb/s optical receiver at 1.2 V: an inductorless regulated-cascode transimpedance amplifier (TIA) after "Designing and Simulating of an Inductorless, Low-Power and Low-Noise Trans-Impedance Amplifier Based on Active Feedback for 10 Gbps Applications Using the Ratio of Trans-Conductance to Drain Current Methodology", followed by a source-degenerated CTLE.

The TIA is sized by the tool's optimiser (doc/optimise.rst, with its results in doc/tia.rst). Its active-inductor load has a resistor of the kit's rppd in M3's source, which holds the output conductance over the corners, chosen by a study of candidates that doc/tia.rst gives. Its sizes live in design/tia/sizes.txt, and both the schematic (cells/tia.spice) and the Magic layout (layout/tia.tcl) are generated from that one file.

The CTLE (doc/ctle.rst) is a common-source NMOS stage with an RC-degenerated source, AC-coupled from the TIA's output and biased from a replica of its input device. Its first cut is hand-sized in design/ctle/sizes.txt, from which cells/ctle.spice is generated, and it has no layout yet. signoff/ctle.toml signs off the chain, the TIA with its layout and the CTLE on its schematic, against the CTLE's own specification.

## Set-up

Two commands do everything on a fresh machine of this project's kind:

| command | does |
|---|---|
| `make` | the main job: builds the netlists and the TIA's layout from source and runs the TIA's sign-off and then the chain's |
| `make test` | the tests: tcltest suite, the bench cross-checks of the TIA and the CTLE, the symbolic check of the relations, the device tables with their acceptance check, the sizes against the optimiser's point, the optimiser's infeasible path, the prediction check, the views from source (netlists, layout, LEF and the compiled model), the KLayout LVS view and the whole sign-off runs of the TIA and of the chain |

`bash .ci/run` is what CI runs. It installs the Debian packages it needs, checks the tools, runs `make test` and prints the open items.

## Tools

The project needs these on PATH: ngspice, magic, klayout, netgen, openvaf, maxima and patch (Debian's packages, which `make test` installs where they are missing) and `signoff`, with the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). Every make target exports PDK=ihp-sg13g2. `make chart`, which redraws the gm/ID chart of doc/tables.rst, and `make eye-long` also need gnuplot (Debian's gnuplot-nox). `make klvs` also needs a Python with the klayout module, named by `$PYTHON_EXE` (python3 when it is unset).

`signoff` is the project's sign-off. It runs the kit's DRC deck, LVS, extraction and our benches on the extracted netlist at every corner of the locked specification. signoff/tia.toml signs off the TIA and signoff/ctle.toml the chain of TIA and CTLE, whose rows are judged with the CTLE's schematic until the CTLE has a layout. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending), which holds every figure not yet met and every part not yet built.

## Layout of the repository

| path | contains |
|---|---|
| bin/diopter | command-line entry of the tool |
| lib/diopter | the Tcl package |
| design/tia | the optimiser's point and starts, the wiring of two layouts with their sizes and the fit to them, and the sizes and point file of the TIA |
| design/ctle | the sizes of the CTLE |
| cells | schematic netlists, generated from the sizes |
| layout | Magic Tcl layout scripts, the layout's own and the one that writes its LEF abstract |
| lef | the TIA's LEF abstract, a copy of what `make lef` writes to build/lef/tia.lef |
| models | the Verilog-A hand-over model and its fitted parameters (doc/model.rst) |
| benches | ngspice testbenches that signoff runs, the TIA's (tia_*.sp) and the chain's (ctle_*.sp), the eye benches' PRBS7 source with its generator and their post script (doc/benches.rst) |
| signoff | the signoff configurations of the TIA and the chain, their locked limits and the pending list |
| study | runs outside CI |
| doc | design notes (the TIA, the CTLE, their benches, the device tables, the relations, the prediction, the optimiser, the model, the KLayout LVS), the records of the attempts on the TIA's bandwidth in doc/attempts, the datasheet with its plots in doc/plots, and the design review table |
| derive | the Maxima rederivation of the relations |
| tests | tcltest files, with our own inputs in tests/cases and the planted faults in tests/faults |

## Tool commands

| command | does |
|---|---|
| `bin/diopter netlist SIZES OUT [tia\|ctle]` | writes the TIA's schematic, or the CTLE's, from a sizes file |
| `bin/diopter bias LIMITS NETLIST SIZES FOLDER` | runs the schematic's operating point at every corner of LIMITS and reports node voltages, branch currents, the spread of M2's and M3's current and every saturated device with less than 50 mV of headroom |
| `bin/diopter crosscheck [tia\|ctle]` | measures each bench figure of the TIA, or the CTLE's cin and boost, a second way at tt and compares |
| `bin/diopter tables LIMITS FOLDER` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of LIMITS and writes one device table per device and corner, each with its binary cache (doc/tables.rst) |
| `bin/diopter cache FOLDER` | rewrites the cache of every device table in FOLDER from its text |
| `bin/diopter lookup FOLDER nmos\|pmos CORNER l_um=L vgs=V vds=V vbs=V` | interpolates every quantity of a table at a point |
| `bin/diopter lookup FOLDER nmos\|pmos CORNER l_um=L gm_id=G vds=V vbs=V` | finds VGS and ID/W for a gm/ID, and every other quantity there |
| `bin/diopter check-tables LIMITS TABLES FOLDER PENDING [SEED [COUNT]]` | compares the tables with direct operating points at 20 random and 4 fixed points; `make check-tables SEED=N COUNT=M` runs it as a score of M random points |
| `bin/diopter check-symbolic FOLDER` | checks each relation against its rederivation in Maxima, symbolically and at one point (doc/derivation.rst) |
| `bin/diopter point LIMITS CORNER NETLIST SIZES OUT` | writes the point file of a schematic from its own operating point at CORNER |
| `bin/diopter predict LIMITS POINT CORNER TABLES [WIRING]` | predicts the operating point, the network's figures and the relations at CORNER from a point file (doc/predict.rst), with each device at its own fingers and the wiring capacitance of WIRING if it is given |
| `bin/diopter optimise LIMITS TABLES WIRING STARTS OUT FOLDER [SEED COUNT EVALUATIONS ROUNDS]` | searches the TIA's independent set over every corner and writes the best point to OUT, as feasible or infeasible (doc/optimise.rst) |
| `bin/diopter search LIMITS TABLES WIRING START OUT EVALUATIONS` | one search from one start, as the optimiser runs it in its pool |
| `bin/diopter size OPTIMUM LIMITS TABLES POINT SIZES` | turns the optimiser's point into a point file and a sizes file |
| `bin/diopter wiring EXTRACTED OUT [NOTE]` | sums the wiring capacitance of each net pair of an extracted netlist |
| `bin/diopter wiring-fit WIRING_A SIZES_A WIRING_B SIZES_B OUT` | fits each net pair's wiring to a fixed part and a part per finger from two layouts |
| `bin/diopter fit-model LIMITS EXTRACTED OUT [NOTE]` | fits the Verilog-A model's parameters to an extracted netlist at tt and writes them to OUT (doc/model.rst) |
| `bin/diopter datasheet CONFIG LIMITS PENDING SPEC REPORT OUT COMMIT COMMAND` | writes the datasheet from a sign-off run's spec folder and report |
| `bin/diopter datasheet-plots LIMITS SPEC EYE FOLDER RUN` | draws the datasheet's plots from the curves of a sign-off run and the long eye |
| `bin/diopter klvs GDS NETLIST FOLDER` | runs the kit's KLayout LVS deck on GDS against NETLIST in FOLDER and judges its report (doc/klvs.rst) |
| `bin/diopter help` | prints the usage |
| `bin/diopter check-predict LIMITS POINT NETLIST SIZES TABLES FOLDER PENDING` | holds the predictions against ngspice on the schematic at every corner |

## Make targets

| target | does |
|---|---|
| `make lef` | the LEF abstract of the TIA in build/lef/tia.lef, read back from build/gds/tia.gds by Magic. Copy it to lef/tia.lef after a change of layout, because signoff compares the two |
| `make tables` | builds the 18 device tables in build/tables, with their caches |
| `make check-tables` | the table acceptance check, with the fixed seed |
| `make check-symbolic` | the symbolic check of the relations |
| `make optimise` | the optimiser's own run, then `make size` (outside CI) |
| `make wells` | the last sign-off run's extracted netlist at the nine corners with and without the junctions of its n-wells, which the extraction leaves out (`RES=bcs` or `RES=wcs` for the kit's resistor corners, outside CI) |
| `make study-bias` | the study of the candidates that close the corners, each searched by the optimiser and run at the nine corners (outside CI, about half an hour a candidate on eight cores) |
| `make size` | design/tia/point.txt and design/tia/sizes.txt from the optimiser's point |
| `make check-sizes` | the committed point and sizes against a fresh `diopter size` |
| `make check-optimise` | the tests that need the built tables, among them the optimiser on a specification out of reach |
| `make wiring` | build/wiring/wiring.txt from the last sign-off run's extraction, to set beside the fitted wiring |
| `make wiring-fit` | design/tia/wiring_fit.txt, the wiring per net pair as a fixed part and a part per finger, from the two committed extractions |
| `make point` | the schematic's own operating point at tt as a point file, in build/point |
| `make check-predict` | the prediction check at the nine corners |
| `make bias` | the schematic's operating point at the nine corners |
| `make check-benches` | the bench cross-checks of the TIA and of the CTLE |
| `make signoff-ctle` | the chain's sign-off, `signoff run signoff/ctle.toml` |
| `make model` | compiles models/tia.va with OpenVAF into build/osdi/tia.osdi, which every bench loads |
| `make fit-model` | models/tia_params.spice from the last sign-off run's extraction (outside CI) |
| `make datasheet` | doc/datasheet.rst from the last sign-off run (`SPEC` and `RUN_COMMIT` name another run) |
| `make datasheet-plots` | doc/plots from the curves of the last sign-off run and from `make eye-long` (outside CI, needs gnuplot) |
| `make study-crossing` | the extracted TIA at 40 cases outside the specification's corners through signoff's benches, in build/crossing (outside CI) |
| `make klvs` | the layout against the schematic with the kit's KLayout LVS deck, beside signoff's LVS (doc/klvs.rst) |
| `make chart` | redraws doc/gmid_chart.png from the tables |
| `make study-startup` | the DC states and supply ramps of 0.1 to 1000 ns of the last sign-off run's extraction at the nine corners (outside CI) |
| `make study-ctle-input` | the CTLE's four input candidates in the chain, at the nine corners on the TIA's schematic and at ss_cold, tt and ff_hot on its extraction, with a table per candidate and the ranking in build/study/ctle_input (outside CI, doc/ctle.rst) |
| `make study-geometry` | a finger-width axis in the tables weighed against the correction from each device's own run, the committed widths sized again with the corrections, and the optimiser's held corrections on the committed optimum (outside CI, doc/tables.rst and doc/optimise.rst) |
| `make eye-long` | the eye bench over four periods of the pattern on the last sign-off run's extraction, with the eye plot in build/eye_long/eye.png (outside CI, needs gnuplot) |
