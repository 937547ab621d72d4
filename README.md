# ARKOS

ARKOS is a chaotic Chua oscillator for the SKY130 process at 1.2 V, meant to be placed many times on one die for chaos-synchronisation studies. Its layout is drawn from a Magic Tcl library of parameterised primitives (common-centroid differential pair, ratioed mirror, MIM capacitor array, guard ring), and every element of the oscillator is an OTA or a MIM capacitor.

Stage 1 holds the four OTA cells.

| Cell | Role |
|---|---|
| `arkos_ota_a` | undegenerated native pair, inner segment and breakpoint of the negative resistor |
| `arkos_ota_b` | degenerated native pair, outer segment of the negative resistor |
| `arkos_ota_r` | one half of the floating resistor |
| `arkos_ota_g` | gyrator transconductor |

## Use

| Command | Effect |
|---|---|
| `make` | builds every layout, netlist and bench deck from source, runs the guard-ring deck on every layout, then runs `signoff run signoff/arkos.toml` whole |
| `make test` | runs the unit tests (tcltest, pytest), then all that `make` does, then checks the bench decks just built |

`.ci/run` is the CI job. It installs what is missing (Debian packages with apt-get, Python packages from `requirements.txt` into `.venv`), creates `$HOME/.xschem`, calls `make test` and prints `signoff/pending`. Every stage prints its elapsed time as `stage NAME: N s`.

Other targets:

| Target | Effect |
|---|---|
| `make NAME` | layout and netlist of one cell (`make arkos_ota_b`) |
| `make layout`, `make netlist`, `make benches` | every layout (`build/layout/NAME.gds`), cell netlist (`build/netlist/NAME.spice`) or bench deck (`build/benches/BENCH.spice`) |
| `make guardring` | the project's guard-ring deck on every layout |
| `make sim BENCH=ota_b CORNER=tt` | one bench deck in plain ngspice at one corner, without sign-off |
| `make simdeck BENCH=ota_b CORNER=tt` | writes the deck that `make sim` runs (`build/sim/BENCH_CORNER/deck.spice`) and stops |
| `make clean` | removes `build/` |

A layout is built by running `cells/NAME/layout.tcl` in Magic in batch mode from the repository root. Each OTA cell script calls the shared driver `scripts/ota_layout.tcl` with its folder, which reads `sizes.tcl` and writes `build/layout/NAME.gds`. Netlists and bench decks are written by `scripts/netlist.sh` through xschem. Each output has its own file, so `make -j` is safe.

## Tools

| Tool | Version on the build machine |
|---|---|
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| xschem | 3.4.7 |
| ngspice | 45 |
| tclsh with tcltest and tcllib | 8.6 |
| Python with pytest and the klayout module | 3.11 |
| `signoff` | installed on the machine, see `signoff help` |
| SKY130 PDK | `sky130A` under `$PDK_ROOT` |

`signoff` is the project's sign-off command. `make` runs `signoff run signoff/arkos.toml` whole on what it has just built and fails when that fails. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` exits 0 and means that every failing item is listed in `signoff/pending`.

## Models

Every deck, template and fallback loads the PDK's combined model library, `libs.tech/combined/sky130.lib.spice`, and no other (design review, finding R13). `tests/test_models.py` checks this over every file of the project. CORNER is a corner name of `signoff/arkos.limits.toml` (`tt`, `ss_cold`, `ff_hot`, `fs_cold`, `sf_hot`) or its process alone. The kit pairs passive corners only with typical transistors, so `make sim` loads the transistor section of the corner and then the high or low resistor and capacitor parameters of the same library.

## Characterisation

The requirements name CACE for the datasheets. CACE is not used in stage 1, and `make sim` is the plain-ngspice fallback. PyPI serves CACE (`pip index versions cace` lists versions up to 2.13.0, and `pip download cace --no-deps` fetched `cace-2.13.0-py3-none-any.whl`), but it is not installed yet.

Three scripts in `benches/` characterise the OTAs beyond the sign-off rows. None of them runs in CI except through the `built` tests. Their results and the runs that made them are in the design notes, chapter Transconductors.

| Script | Output |
|---|---|
| `python3 benches/crosscheck.py all` | gm of `arkos_ota_g` against a hand calculation, offset sigma of `arkos_ota_a` against the Pelgrom estimate |
| `python3 benches/branches.py` | current of each branch of every OTA at the five corners, schematic netlists |
| `python3 benches/crossings.py --netlists build/signoff/arkos/netlists` | every OTA bench at the four crossings, on the netlists extracted by a sign-off run |

## Repository

| Folder | Contents |
|---|---|
| `lib/arkos/` | the Magic Tcl package `arkos` |
| `cells/NAME/` | schematic, symbol, sizes and layout script of each cell |
| `benches/` | xschem testbenches (generated from the sizes by `scripts/bench.tcl`) and characterisation scripts |
| `rules/` | the project's guard-ring deck (KLayout Python) |
| `signoff/` | `arkos.toml`, the locked `arkos.limits.toml`, `pending` |
| `scripts/` | netlisting and schematic generation |
| `tests/` | tcltest and pytest suites, `cases/` (own inputs), `faults/` (patches) |
| `doc/` | design notes and the design review |
