# pistil-gen

pistil-gen is a micropower potentiostat with a current-to-time read-out, made for a disposable point-of-care reader of amperometric test strips that runs from harvested NFC power. The core holds the strip's reference electrode at VREF and turns the cell current into the two phase times of one digital output, PHASE, which the reader's microcontroller counts. A rectifier with a rail limiter and a rail-good detector supplies it from the field.

The core keeps the architecture of *A low-power integrated potentiostat for Chagas disease detection* (sections 2.1 and 2.2), moved to 3.3 V thick-oxide devices. One Rust source describes every cell and block once and writes the SPICE subcircuit, the GDS and the LEF for SKY130 and for IHP SG13G2. The design review findings, and where each stands, are kept in `doc/design_review.rst`.

## Requirements

| Tool | Used for |
|---|---|
| Rust stable, with cargo | the generator |
| ngspice 45 | the benches |
| Magic and netgen | extraction and LVS, run by signoff |
| KLayout, with its Python module | the kits' DRC decks and our own layout checks |
| Python 3.11 or later, with its venv module | the measure scripts, our layout checks and their tests, run in `build/venv` |
| SKY130 and IHP SG13G2 under `$PDK_ROOT` | models, rules and device names |
| `signoff` | the sign-off command |

The Makefile puts `build/venv/bin` first on PATH for every step, so the Python packages never go into the system's python3, which Debian keeps closed to pip ("externally-managed-environment"). The first `make test` creates the environment and needs PyPI. Later runs reuse it.

`signoff` judges what the build wrote and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` exits 0, but it means only that all that failed is listed in `signoff/pending`.

## Building and testing

| Command | What it does |
|---|---|
| `make build` | builds the generator and writes the views of each kit that the Makefile lists into `build/KIT` |
| `make venv` | creates `build/venv` with the python3 that PATH finds first and installs numpy, scipy, pytest and klayout into it |
| `make test` | makes `build/venv` if it is missing, runs the rings check on every built GDS, `cargo test --locked`, the pytest cases, `make sizing` and `signoff run` on every configuration in `signoff/`, holds the assoc bench's moderate-inversion misses to their rows in `signoff/pending` the SKY130 offset budget to the Monte Carlo sigma of `offset_sigma` and the ratio bench's worst typical point to a second simulation, then prints `signoff/pending` |
| `make sizing` | repeats the device fit's regressions on the committed samples, sizes the core for each kit and holds the sizes against ngspice |

The Makefile lists SKY130 and SG13G2, so `make build` writes `build/sky130` and `build/sg13g2` from the same source, with the primitive grid and the blocks `ota` and `driver` of the core. `make test` signs off both primitive grids and the SKY130 core configuration, which holds `ota` and `driver` so far. The blocks are described in `doc/ota_driver.md`. CI runs `.ci/run`, which installs what CI needs and calls `make test`.

The generator can be run for one kit on its own. It writes `spice/`, `gds/` and `lef/` under the output folder.

    pistil-gen build --kit sky130 --out build/sky130
    pistil-gen build --kit sg13g2 --out build/sg13g2

The device fit and the sizing are commands of the same tool, and `doc/sizing.md` describes both. The fit runs ngspice outside CI, when a kit changes. CI runs only `fit --check`, which repeats its regressions on the committed samples.

    pistil-gen fit --kit sky130
    pistil-gen fit --kit sky130 --check
    pistil-gen size --kit sky130

## Tree

Some folders are still empty, and each appears with the step of the plan that fills it. The primitives and the grids of both kits are described in `doc/primitives.md`.

| Path | Holds |
|---|---|
| `crates/pistil/` | the library: geometry, kit data, primitives, sizing, blocks and writers |
| `crates/pistil-gen/` | the command line: build, size and fit |
| `kits/` | our own TOML for each kit: layers, the rules that the generators use, devices, simulation data and the fitted constants |
| `benches/` | ngspice decks, one per bench, shared by both kits |
| `signoff/` | one configuration per design and kit, the locked limits and `pending` |
| `checks/` | KLayout Python layout checks |
| `measure/` | Python for the association study, the sizing check against ngspice, the check of the moderate-inversion misses, the offset budget against the Monte Carlo, the ratio bench's second simulation, the phase-time model against the phase bench, the phase report, the check of the capacitance on CT in each phase, and later the datasheet tables |
| `views/` | xschem symbols, the Verilog-A model and the committed LEF |
| `tests/cases/` | test inputs that the project writes itself, including the device fit's raw samples |
| `tests/fixtures/` | files taken from elsewhere, such as kit Monte Carlo logs |
| `tests/faults/` | planted faults as patches |
| `doc/` | the datasheet, design notes and the review table |
