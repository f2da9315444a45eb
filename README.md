# gaulay

gaulay is a Python package that draws SKY130 layout with gdstk, and the home of xcp5, the stage-trimmable charge pump of a thermoelectric harvester front end. Each generator returns its cell, its pins on labelled metal and a SPICE subcircuit written apart from the drawing code, so that LVS compares two independent descriptions. The first signed-off cell is xcp_stage, one cross-coupled stage of the pump.

## Setting up a fresh machine

Two commands, run from a clone of the repository, do everything. Each creates the Python environment in `.venv` on its first run.

| command | what it does |
|---|---|
| `make signoff` | builds the stage cells into `build/` and signs them off with `signoff run signoff/xcp5.toml` |
| `make test` | builds the stage cells, runs the tests, runs the sign-off whole and prints the open items of `signoff/pending` |

CI runs `.ci/run`, which installs what is missing and calls `make test` with an empty home folder.

## What the machine needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of every cell against the locked specification |
| ngspice | the MIM unit's capacitance by the kit's model and the stress check's bench, in the tests |
| Magic, Netgen, KLayout | called by `signoff` |
| sky130A under `$PDK_ROOT` | layer map, rule deck and device models |
| Python 3.10 or newer | the package, with gdstk, numpy, klayout and pytest from PyPI |

`signoff` is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Generators

The generators are called from Python or from the command line. Without `-o`, a cell goes to `build/NAME.gds` with `build/NAME.spice` and `build/NAME.pins` beside it.

    gaulay device mos --dev nfet_03v3_nvt --w 40 --l 0.5 --fingers 8
    gaulay device mim --c 5p
    gaulay device tap --kind ptap --width 20 --height 10 --thick-oxide
    gaulay device via --bottom met1 --top met4 --width 1 --height 1
    gaulay cell xcp_stage --wn 40 --fingers-n 8 --wp 60 --fingers-p 12 --cboost 2p --clamp vout -o build/xcp_stage
    gaulay cell xcp5_stage --stage 1

`gaulay cell xcp5_stage --stage N` draws stage N of the chosen design at the sizes of the topology study, as the cell `xcp5_stageN`, and `make stage` writes all five.

A device the kit lacks, a size under the kit's minimum or a capacitance that is not a positive number stops the command with a message that names the argument, and nothing is written.

## Device stress check

The stress check reads a netlist written by gaulay and the ngspice ASCII raw file of a tran run of a bench that instantiates it. The bench writes the raw file with `set filetype=ascii` and `write FILE` followed by the node voltages that the devices need.

    python -m gaulay.checks.stress NETLIST TOP INSTANCE RAW

| argument | meaning |
|---|---|
| `NETLIST` | netlist file written by gaulay's netlist writer |
| `TOP` | the subcircuit that the bench instantiates |
| `INSTANCE` | the bench's instance name of `TOP`, such as `xdut` |
| `RAW` | the ASCII raw file of the tran run |
| `--nets` | the bench's nets on the ports of `TOP` in port order, separated by commas |

Without `--nets`, each port of `TOP` is taken to be on a bench net of the same name. For every MOS device at every time point, the check takes the largest voltage between two of its terminals against the device's `rated_volts` in `gaulay.tech.MOS`, and the forward bias of its source and drain junctions against the range of the kit's models. It prints one line per figure, followed by the worst device and the time of its worst value on lines of their own (`_device`, `_time`).

| figure | meaning | limit |
|---|---|---|
| `stress_volts_margin` | smallest rating less the device's largest terminal difference | not below 0 V |
| `junction_forward_pmos` | largest V(diffusion) − V(body) of any PMOS | 0.1 V |
| `junction_forward_nmos` | largest V(body) − V(diffusion) of any NMOS | 0.3 V |

A polarity without devices has no junction line. The last line is `stress_check = pass` or `stress_check = fail`, and each violation is written to standard error. The exit status is 0 on a pass and 1 on a violation. A netlist line the check cannot read, an undefined subcircuit, a wrong net count, a model missing from `gaulay.tech.MOS`, a raw file that is missing, truncated or garbled, a node voltage that a device needs and the raw file lacks, and a value that is not finite each stop the check with exit status 2.

## Repository

| folder | contents |
|---|---|
| `gaulay/` | technology, devices, blocks, checks, netlist writer and command line |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with the project's own inputs in `tests/cases` |
| `doc/` | the stage cell's reference page and the design review table |
