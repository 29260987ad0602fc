# aloe-sizer

aloe-sizer takes a target s-domain transfer function to a switched-capacitor block on SKY130 with 3.3 V devices. It derives the capacitor ratios from R = 1/(C fc), checks them against the exact sampled response, sizes the op-amps and switches with Optuna over batch ngspice, and writes the sizes into xschem schematics and Magic layout generators. The first block is `scf_bump`, a 4:1 mux and two first-order sections for (s+200)(s+800)/(s+400)^2 at 10 kHz, with power-down and fast start.

This release holds the project's skeleton and its first cell, the two-stage Miller op-amp `scf_opamp`, with hand-picked sizes. The derive, size and verify steps of the tool and the other cells of `scf_bump` are not built yet. Each of them is an open item in signoff/pending.

## Commands

On a fresh machine, build every view and sign it off (the main job until the sizer exists):

    make signoff

Run every test:

    make test

`make views` builds the schematic netlists (xschem, into build/xschem) and the layouts (Magic, into build/layout) from the sizes files under sizes/. `.ci/run` runs `make test`, builds the views and runs the sign-off.

## Python environment

Both commands need nothing beyond the EDA tools, the kit and `python3` (3.11 or newer, with its venv module). The first target that runs Python creates the project's environment in .venv with `python3 -m venv`, upgrades pip and installs the package in editable form with its test extra (`pip install -e ".[test]"`), which brings pytest from PyPI. The environment is installed again whenever pyproject.toml is newer than it, and `make env` makes it alone. Every target that runs Python uses .venv/bin/python, never the `python3` on PATH.

On this machine (8 cores), in a clean clone with an empty HOME, the first `make test` took 23 s, of which about 16 s went to creating the environment and 6 s to the tests, and the first `make signoff` took 26 s including the environment (runs at the commit that added this section).

## Tools

The project needs these tools on PATH: `signoff`, xschem, Magic, Netgen, ngspice and KLayout, with sky130A under `$PDK_ROOT` (default /opt/pdk). xschem needs the folder `$HOME/.xschem`, which the Makefile creates.

`signoff` is the project's sign-off. `signoff run signoff/scf_bump.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction, and the benches on the extracted netlists at every corner of the specification. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list in signoff/pending, which CI prints, and the block is not signed off.

The Python package needs Python 3.11 and, for now, nothing beyond the standard library. pytest runs the tests. numpy, scipy, optuna, spicelib and matplotlib will be added with the steps that import them.

## Sizes

Each cell has one sizes file, sizes/CELL.toml. It gives the width and length in um of every device and the unit count of repeated devices (the op-amp's tail M5 and sink M7). `aloe-sizer apply sizes/scf_opamp.toml` writes a sized copy of the schematic to build/xschem and the layout parameters to build/layout/scf_opamp_sizes.tcl, so the netlist and the layout always come from the same file. The reader refuses a missing or garbled file, a size of zero or less, a size outside the kit's range, an odd or single tail count, an nfet shorter than 1 um where it holds off the supply in power-down, and a kit that is not on this machine.

The current sizes/scf_opamp.toml was picked by hand and will be replaced by the output of `aloe-sizer size`.

## Op-amp

`scf_opamp` is described in doc/scf_opamp.rst, with its figures at every corner.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.3 V nominal |
| vss | ground | |
| inp, inn | input | Non-inverting and inverting inputs |
| out | output | Second-stage output |
| ibias | input | Bias current into the bias diode, 0.25 uA in the benches |
| pd | input | High for power-down |

## Layout of the repository

| Folder | Contents |
|---|---|
| aloe_sizer/ | The Python package |
| xschem/ | Schematics and symbols |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks in signoff's deck format |
| sizes/ | Sizes files |
| signoff/ | The configuration, the copy of the locked limits and the open list |
| tests/ | pytest tests, with own inputs in tests/cases |
| doc/ | Cell descriptions and the design review table |
