# gaulay

gaulay is a Python package that draws SKY130 layout with gdstk, and the home of xcp5, the stage-trimmable charge pump of a thermoelectric harvester front end. Each generator returns its cell, its pins on labelled metal and a SPICE subcircuit written apart from the drawing code, so that LVS compares two independent descriptions. The sign-off judges the whole pump, its stages, the layout primitives and the MOS devices drawn alone in DRC, LVS and extraction, and simulates the pump's RC-extracted netlist at nine corners. The reference page xcp5 describes the pump as drawn, Layout primitives the primitives, Devices and layout pieces the devices, and Benches of xcp5 the pump's benches, and Topology study explains the stage's gate drive and sizes.

## Setting up a fresh machine

Two commands, run from a clone of the repository, do everything. Each creates the Python environment in `.venv` on its first run.

| command | what it does | minutes on 2 cores |
|---|---|---|
| `make signoff` | builds the primitives, the stage cells, the pump and its schematics into `build/` and signs them off with `signoff/xcp5.toml` and `signoff/prims.toml` | not measured since the pump's extraction |
| `make test` | builds the same, runs the tests, the ring and common-centroid checks and both sign-offs side by side on every core it finds, and prints the open items of `signoff/pending` | 56.4, run by `.ci/run` |

CI runs `.ci/run`, which installs what is missing and calls `make test` with an empty home folder. The minutes are wall time of `.ci/run` on a fresh clone of commit 18da349 on 2026-12-22, pinned with `taskset` to two cores of an 8-core machine that ran nothing else, with an empty environment and the Python environment built from nothing. That is within the hour that CI allows and over the 45 minutes that finding R28 of the design review sets before the calib bench. The CI service has run this project faster than this machine measured: it took 19.9 minutes for commit 45ee865, which this machine measured at 55.8. The page xcp5, section CI budget, gives each item's share of that run, and pytest prints each test module's minutes at its end.

## What the machine needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every cell against the locked specification |
| ngspice | the benches, the hand model's comparisons, the MIM unit's capacitance and the stress bench, in the tests and the study |
| Magic, Netgen, KLayout | called by `signoff` |
| sky130A under `$PDK_ROOT` | layer map, rule deck and device models |
| Python 3.11 or newer | the package, with gdstk, numpy, klayout and pytest from PyPI |

`signoff` is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The primitives, the stage sizes and the devices drawn alone end `SIGNOFF PASS` in `signoff run signoff/prims.toml`. The pump ends `SIGNOFF OPEN` in `signoff run signoff/xcp5.toml` until its calib bench and its views are built.

## Generators

The generators are called from Python or from the command line. Without `-o`, a cell goes to `build/NAME.gds` with `build/NAME.spice` and `build/NAME.pins` beside it. With `-o`, the files take the stem given and the cell takes its last part as its name. `gaulay device mos` draws the device inside a closed tap ring of its body, with the body port `b` on the ring.

    gaulay device mos --dev nfet_03v3_nvt --w 40 --l 0.5 --fingers 8
    gaulay device mim --c 5p
    gaulay device tap --kind ptap --width 20 --height 10 --thick-oxide
    gaulay device via --bottom met1 --top met4 --width 1 --height 1
    gaulay cell xcp_stage --wn 40 --fingers-n 8 --wp 60 --fingers-p 12 --cboost 2p --clamp vout -o build/xcp_stage
    gaulay cell xcp5_stage --stage 1

The layout primitives take the forms that the users typed. The page Layout primitives gives their arguments and ports. `make prims` draws these and the fixed list of sizes that the sign-off judges, which also holds twelve sizes of the stage, three of each MOS device alone and nine whole pumps across the flying capacitances and stage lists that the pump's call accepts.

    gaulay prim pair --dev nfet_03v3_nvt --w 20 --l 0.5 --fingers 8 --style cc -o build/pair.gds
    gaulay prim capmim --dev cap_mim_m3_1 --c 5p --dummies 1
    gaulay prim ring --kind ptap --around pair
    gaulay prim mirror --dev pfet_01v8_lvt --l 0.35 --ratio 1:4
    gaulay prim tgate

`gaulay cell xcp5_stage --stage N` draws stage N of the chosen design at the sizes of the topology study, as the cell `xcp5_stageN`, and `make stage` writes all five.

`--around NAME` wraps the cell in `build/NAME.gds` when that file exists, and otherwise takes NAME as the path of a cell's GDS, with or without `.gds`. It prints which cell it wraps and keeps no record of earlier commands.

A device the kit lacks, a size under the kit's minimum or over the bounds below, a malformed value, a cell name from `-o` that is not a letter followed by letters, digits and underscores, or a folder that cannot be written stops the command with exit status 2 and a message that names the argument. Nothing is written, and files written before stay as they were. Written files get the mode that the umask gives any other output.

| size | upper bound | arguments |
|---|---|---|
| width of one MOS device | 240 µm | `--w`, `--wn`, `--wp` |
| width of one finger | 20 µm, which keeps the middle of a long row's diffusion within the 15 µm of LU.2 and LU.3 from its ring's taps | `--w`, `--wn`, `--wp`, `--wclamp` over the fingers |
| fingers of one MOS device | 24 | `--fingers`, `--fingers-n`, `--fingers-p` |
| length | 20.2 µm, or 0.905 µm for nfet_03v3_nvt, as the device table of the page Devices and layout pieces gives | `--l`, `--ln`, `--lp`, `--lclamp` |
| reference and output fingers of a mirror together | 48 | `--ratio`, `--fingers` of mirror |
| dummy fingers at each end of a row | 4 | `--dummies` of pair and mirror |
| one MIM unit | 20 pF | `--c`, `--cfly`, `--cboost` |
| rows or columns of a MIM array | 10 | `--rows`, `--columns` |
| rings of dummy MIM units | 3 | `--dummies` of capmim |
| width of a dummy MIM unit | the side of a unit | `--dummy-width` |
| side of a tap strip, via stack or contact | 100 µm | `--width`, `--height` |
| side of a tap ring | 3,000 µm | `--width`, `--height` with a ring |

## The pump

The whole pump is drawn by one call, which `make xcp5.gds` runs. It writes `build/xcp5.gds`, `build/xcp5.spice` and `build/xcp5.pins`. `cfly` may be 1 pF to 20 pF, and a value outside that range stops the call with a message that names `cfly` and the bound. The page xcp5 gives its arguments, ports, floorplan and area.

    from gaulay.blocks import xcp
    xcp(stages=(3, 4, 5), cfly=5e-12).write('build/xcp5')

| command | what it does |
|---|---|
| `make xcp5.gds` | draws the pump |
| `make drc`, `make lvs`, `make pex`, `make spec` | runs that check alone of `signoff run signoff/xcp5.toml`, on the pump, its stage cells and the stage that the generator draws by default |
| `make faults` | runs the planted faults of `signoff/xcp5.toml` |
| `python doc/floorplan.py` | renders the floorplan picture of the page xcp5 from `build/xcp5.gds` and prints the area of each part; `--stages` and `--cfly` name the call of another pump's GDS |

`gaulay schematic xcp5 --design NAME -o FILE` writes the five-stage schematic of a design of the topology study, with its tap gates. `boost_input` is the design of xcp5, and `make schematics` writes it and the study's other attempts to `build/xcp5_NAME.spice`. The sign-off configuration picks the design with its variable `design`.

| bench | what it measures |
|---|---|
| `benches/load.sp` | rows vout5, ripple, load_drift and efficiency: the TEG through 50 Ω, fixed sine clocks, a 10 µA sink and 20 pF |
| `benches/steps.sp` | rows step54, step43 and steps_drift: 1 µA and 20 pF at 5, 4 and 3 stages in one run |
| `benches/settle.sp` | rows settle and settle_drift: 1 µA and 20 pF, trimmed from 5 to 3 stages and back in one run |
| `benches/startup.sp` | the stretch row startup: 1 µA and 20 pF at 5 stages from every node at 0 V, until vout passes 0.75 V |
| `benches/stress.sp` | the stress check's run: VTEG 0.3 V at tap 3, tap 5 and tap 3 again |

The steady-state benches start from the extracted pump's state at their corner, which `benches/start_table.inc` holds, and run in 2 µs chunks until the tail estimator, `benches/tail.inc`, which each of them includes, holds the remaining error under its limit. The page Benches of xcp5 gives the table, the estimator's rule, each bench's procedure and their figures at nine corners.

| command | what it does |
|---|---|
| `make start-table` | rewrites `benches/start_table.inc` from runs of the extracted pump's load and steps benches at every corner, about 30 CPU minutes, and refuses while the layout's sources differ from the last commit |

`python -m gaulay.checks.timestep BENCH --step 0.8e-9` reruns the typical point at half the bench's maximum step and fails when a reading differs by more than 2 mV. `--figure NAME` names a voltage that the bench prints, vout unless given, and may be repeated, and `--vteg V` replaces the corner's TEG voltage.

## The topology study

| command | what it does |
|---|---|
| `make study` | runs the load bench at nine corners and the branch-current bench for each design of the study, then the stress check at nine corners |
| `make study-table` | rewrites `gaulay/model/branch_reference.csv`, the branch currents from which the sizes of xcp5 follow |
| `make study-fit` | rewrites `gaulay/model/fit_tt.json`, the hand model's switch loss and stage power fitted at tt |

The last two change the design, so their outputs are committed with the sizes they give.

## Layout checks

`make rings` runs `python -m gaulay.checks.rings` on the stage cells and the primitives: every guard ring is one closed loop of tap with contacts and metal along it and encloses its devices, and every MIM array with dummies has its complete ring of them. `make centroids` runs `python -m gaulay.checks.centroid` on each common-centroid pair. The page Layout primitives gives their limits and outputs.

## Device stress check

The stress check reads a netlist, written by gaulay or extracted by `signoff extract`, and the ngspice ASCII raw file of a tran run of a bench that instantiates it. The bench writes the raw file with `set filetype=ascii` and `write FILE` followed by the node voltages that the devices need.

    python -m gaulay.checks.stress NETLIST TOP INSTANCE RAW [--nets NETS] [--since SECONDS]

| argument | meaning |
|---|---|
| `NETLIST` | netlist file written by gaulay's netlist writer, or an extraction |
| `TOP` | the subcircuit that the bench instantiates |
| `INSTANCE` | the bench's instance name of `TOP`, such as `xdut` |
| `RAW` | the ASCII raw file of the tran run |
| `--nets` | the bench's nets on the ports of `TOP` in port order, separated by commas |
| `--since` | judge from this time on, leaving out a run's settling from set start values |

Without `--nets`, each port of `TOP` is taken to be on a bench net of the same name. For every MOS device at every time point, the check takes the largest voltage between two of its terminals against the device's `rated_volts` in `gaulay.tech.MOS`, and the forward bias of its source and drain junctions against the range of the kit's models. It prints one line per figure, followed by the worst device and the time of its worst value on lines of their own (`_device`, `_time`).

| figure | meaning | limit |
|---|---|---|
| `stress_volts_margin` | smallest rating less the device's largest terminal difference | not below 0 V |
| `junction_forward_pmos` | largest V(diffusion) − V(body) of any PMOS | 0.1 V |
| `junction_forward_nmos` | largest V(body) − V(diffusion) of any NMOS | 0.3 V |

A polarity without devices has no junction line. The last line is `stress_check = pass` or `stress_check = fail`, and each violation is written to standard error. The exit status is 0 on a pass and 1 on a violation. A netlist line the check cannot read, an undefined subcircuit, a wrong net count, a model missing from `gaulay.tech.MOS`, a raw file that is missing, truncated or garbled, a node voltage that a device needs and the raw file lacks, and a value that is not finite each stop the check with exit status 2.

### Extracted netlists

An extraction with wire resistance splits each net into pieces named `NET__PIECE`, joined to the net's own node `NET` by R lines, and adds C lines. The check reads R and C lines of the form name, two nodes and a positive value, and stops with exit status 2 on one it cannot read. It judges a device terminal on a piece at the node of the piece's net, so the bench saves the same nodes as for the schematic. A piece that no chain of resistors joins to its net stops the check. In the extracted pump the devices touch 446 pieces. The raw file of one stress run at ff_hot, with its 35 nodes, holds 71 MB of text, and with every piece it would hold about 950 MB.

Judging at the net's node leaves out the IR drop along the wiring between a terminal and that node. In the extraction of the layout at commit f8e43a1, the resistance from a net's node to the farthest piece that a source, drain or body touches is 104 to 253 Ω. A run of the stress bench at ff_hot on that extraction, which saved all 446 pieces next to the nets' nodes in a binary raw file, put up to 0.69 mA into vout's 20 pF at the trim back to tap 3 and up to 0.51 mA through a flying capacitor's top plate, so resistance times current bounds the drop at about 0.17 V. In the same run the largest difference between a piece and its net's node was 29 mV, on vout at the trim back. At the nets' nodes the worst PMOS junction read 11 mV higher and the least rating margin 8 mV lower than at the devices' own pieces, so there the nets' nodes gave the worse figures, which the table below lists.

### The pump's stress run

`benches/stress.sp` holds VTEG at 0.3 V and trims from tap 3 to tap 5 and back, with stages above the tap unloaded. The check judges the run from 5 µs on.

| command | what it runs |
|---|---|
| `python -m gaulay.model.study stress` | the schematic of `--design` at nine corners, or at `--corners` |
| `python -m gaulay.model.study stress --extracted build/extracted/xcp5.spice` | the extraction that `signoff extract signoff/xcp5.toml xcp5` writes, with KLU, in `build/stress/extracted/CORNER` |

`--step` replaces the maximum time step, which is the bench's 0.4 ns on the schematic and 0.8 ns on the extraction. The extraction is simulated with KLU and shunts of 1e12 Ω, as in the sign-off, because without the shunts KLU crawled through these runs for up to 110 CPU minutes. `tests/test_stress_run.py` extracts the pump with `signoff extract` and runs the check on the extraction at ss_cold, where the trim from tap 3 to tap 5 forward-biases the stage-5 transfer switches' junctions past 0.1 V. That test is a listed miss. Runs of the extraction of commit 3d765fe's layout at 0.8 ns gave these figures, in about 3.5 minutes each with two sharing the machine:

| corner | `junction_forward_pmos` | `stress_volts_margin` | `junction_forward_nmos` |
|---|---|---|---|
| ss_cold | 0.658 V | 0.368 V | −0.211 V |
| ff_hot | 0.447 V | 0.776 V | −0.212 V |

In both runs the worst junction is a finger of a stage-5 transfer switch, 10 ns after the trim to tap 5, and no NMOS junction is forward-biased. On the extraction of commit f8e43a1's layout, without shunts, ss_cold at 0.8 ns and at 0.4 ns agreed within 7.1 mV in every worst figure, which is why the extraction runs at 0.8 ns. Those runs also found the pfet_g5v0d10v5 junctions of the tap-4 gate forward-biased at the trim edges, by 0.23 V at ss_cold and 0.13 V at ff_hot.

## Branches of the pump

The two branches of every stage are drawn alike: each top plate reaches its charge switch, its transfer switch and every finger of each through the same resistance within 5 %, each couples alike to either clock, and the boost nodes carry the same wiring capacitance. `python -m gaulay.checks.branches NETLIST` computes these figures from the netlist that `signoff extract` writes and fails when a and b of a stage disagree. The page xcp5, section Branches, gives them before and after the layout was changed.

A branch that delivers less than its partner makes the pump's stage nodes ripple once a clock period. The load bench's post script prints the worst node's ratio of ripple at the clock frequency over ripple at twice it as `balance` after every run, and the rows balance and balance_mc of `signoff/xcp5.toml` print it at every corner, stage count and mismatch sample. Both are stretch rows: the clean extraction reads over their limit of 0.1 at some corners, and mismatch alone reads over it in most samples. The page Benches of xcp5, section Branch balance, gives the check's figure, limit and exit statuses.

| command | what it does |
|---|---|
| `make balance` | runs the load bench once on the extracted pump at tt and 5 stages into `build/balance`, where its post script prints `balance`, then runs `python -m gaulay.checks.balance` on the run's stage nodes for the figure of each node, and fails when a node is over the limit, which catches the fault nfet_01v8_switch |

In `signoff run signoff/xcp5.toml` on the layout and benches of commit 34b4aad, with the branches drawn alike, vout5 was least at ff_hot, 1.283 V against 1.282 V before the change, and the efficiency at ff_hot read 12.60 % against 12.6 %. The balance figure, worst of 3, 4 and 5 stages, read:

| corner | balance |
|---|---|
| tt | 0.058 |
| tt_cold | 0.013 |
| tt_hot | 0.129 |
| ss_cold | 0.148 |
| ss_room | 0.052 |
| ss_hot | 0.127 |
| ff_cold | 0.016 |
| ff_room | 0.162 |
| ff_hot | 0.040 |

In the same run the 40 mismatch samples at tt read 0.044 to 0.758, 37 of them over 0.1.

## Repository

| folder | contents |
|---|---|
| `gaulay/` | technology, devices, primitives, blocks, the hand model and study, checks, netlist writer and command line |
| `benches/` | ngspice benches of the pump and of the mirror, the tail estimator that the pump's benches share, and the trimmed pump of the steps and settle benches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with the project's own inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc/` | the reference pages of the pump, the primitives, the devices, the stage cell and the pump's benches, the topology study, the design review table, and the script and picture of the pump's floorplan |
