# siegm

siegm designs the readout blocks of an electromechanical delta-sigma accelerometer on IHP SG13G2 at 1.2 V. It has two parts that share one design file per block:

- a sizing tool in Python (package `siegm`), which characterises the kit's devices in ngspice, looks up their figures by gm/ID, renders the blocks' netlists from their design files and runs the studies behind their sizes;
- the blocks themselves, each with a schematic, a layout drawn from kit PCells, ngspice testbenches and a sign-off configuration.

| block | state |
|---|---|
| input_pair | NMOS differential pair with diode-connected NMOS loads in isolated p-wells, a PMOS current bleed beside each load and a mirrored tail, the capacitance-matched input stage of the capacitive front end. Drawn, extracted and signed off at nine corners, with the gain held from 1.08 V to 1.32 V. |
| miller_ota, sc_integrator | the switched-capacitor loop-filter integrator. The optimiser sizes miller_ota into design/miller_ota.toml, and the design proof simulates it at nine corners; the block's cell, benches, layout and sc_integrator are not built yet. |

The device and passive tables, the lookup, the design equations, the settling model, the optimiser, the capacitance matching and the bias, GBW, settling, design and noise-sweep proofs are described in doc/sizing.md, the input pair in doc/input_pair.md, the findings of every review and proof in doc/design_review.rst, the runs over the supply range in doc/crossings.md and the CI times in doc/ci_budget.md. Every unmet figure and every part that is not built yet is listed in signoff/pending.

## Use

    make          # device tables, netlists, layouts, the proofs, the optimiser's check and both sign-off runs
    make test     # pytest

On a fresh machine each of the two installs the Python package with its test extras first. The kit (IHP SG13G2 under `$PDK_ROOT`, default /opt/pdk), ngspice, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen are taken from the machine; `.ci/run` installs any of the system tools that is missing.

`make tables` sweeps sg13_lv_nmos and sg13_lv_pmos into build/tables (about 4 minutes with `JOBS=7`, see doc/ci_budget.md for two cores) and measures the kit's cap_cmim, rhigh and rppd at the nine corners, `make proof-bias`, `make proof-gbw`, `make proof-settling`, `make proof-design` and `make proof-noise` compare the tool's predictions with ngspice, `make optimise` renews design/miller_ota.toml with `python3 -m siegm.optimise` (about 20 minutes on one core) and `make check-design` checks that the same command still gives the committed file, and `make plots` draws gm/ID charts into build/plots. `make update-netlists` renews the committed netlists in cells/ after a design file has changed. `python3 -m siegm.study design/input_pair.toml --help` runs size sweeps through the block's own testbenches, `python3 -m siegm.equations predict tests/cases/ota/study.toml` sizes an OTA case and prints its predicted figures at the nine corners, `python3 -m siegm.equations design tests/cases/ota/study.toml -o FILE` prints its devices, currents and bias voltages and renders its netlist, and `python3 -m siegm.capmatch tests/cases/sensors/thesis.toml` gives the noise-optimal input_pair width for a sensor case.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges DRC, LVS, extraction and every row of the specification over corners on the extracted netlist:

    signoff run signoff/input_pair.toml
    signoff run signoff/sc_integrator.toml

Only SIGNOFF PASS, the last line of a run, is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list, and is not signed off.

## Layout of the repository

| path | content |
|---|---|
| siegm/ | the Python package: tables, lookup, design equations, proofs, design-file reader, netlist renderer, layout generators, studies |
| design/ | one TOML design file per block, the single source of device sizes |
| cells/ | schematic netlists rendered from design/, committed |
| benches/ | ngspice testbenches, one folder per block |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds our own inputs, tests/fixtures files taken from elsewhere |
| doc/ | design notes, design review, CI budget |
