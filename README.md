# ARKOS

ARKOS is a chaotic Chua oscillator for the SKY130 process at 1.2 V, meant to be placed many times on one die for chaos-synchronisation studies. Its layout is drawn from a Magic Tcl library of parameterised primitives (common-centroid differential pair, ratioed mirror, resistor chain, guard ring), and every element of the oscillator is an OTA or a MIM capacitor. The MIM capacitor array primitive comes with stage 3.

Stage 1 holds the four OTA cells. Stage 2 adds the model of the oscillator with the design-centre study in `model/`, and the negative resistor `arkos_nres` with its `nres` testbench.

| Cell | Role |
|---|---|
| `arkos_ota_a` | undegenerated native pair, inner segment and breakpoint of the negative resistor |
| `arkos_ota_b` | degenerated native pair, outer segment of the negative resistor |
| `arkos_ota_r` | one half of the floating resistor |
| `arkos_ota_g` | gyrator transconductor |
| `arkos_nres` | Chua diode, OTA A and OTA B in positive feedback on v1 |

The design notes are in `doc/`.

| Chapter | File | Contents |
|---|---|---|
| Oscillator | `doc/oscillator.rst` | the circuit, its cells and ports, the mapping to the paper's equations, the breakpoint E, the normalised parameters, offset cancellation, the specification and the build stages |
| Transconductors | `doc/ota.rst` | the OTA circuit, sizes, testbench bias and figures, and the measured figures of the four cells |
| Negative resistor | `doc/nres.rst` | the Chua diode cell `arkos_nres`, its ports, netlist, layout, `nres` testbench, rows and measured figures |
| Study | `doc/study.rst` | the normalised model with bounded OTAs, the capacitance on each state node, the design centre, the offsets in two parts and their cancellation in the model at every corner, the error budget and the targets of the later blocks |
| Design review | `doc/design_review.rst` | the review findings with their fixes and the tests or runs that cover them |

## Use

| Command | Effect |
|---|---|
| `make` | builds every layout, netlist and bench deck from source, runs the guard-ring deck and the antenna check on every layout, then runs `signoff run signoff/arkos.toml` whole |
| `make test` | runs the unit tests (tcltest, pytest), then all that `make` does, then checks the bench decks just built |

`.ci/run` is the CI job. It installs what is missing (Debian packages with apt-get, Python packages from `requirements.txt` into `.venv`), creates `$HOME/.xschem`, calls `make test` and prints `signoff/pending`. Every stage prints its elapsed time as `stage NAME: N s`.

Other targets:

| Target | Effect |
|---|---|
| `make NAME` | layout and netlist of one cell (`make arkos_ota_b`) |
| `make layout`, `make netlist`, `make benches` | every layout (`build/layout/NAME.gds`), cell netlist (`build/netlist/NAME.spice`) or bench deck (`build/benches/BENCH.spice`) |
| `make guardring` | the project's guard-ring deck on every layout |
| `make antenna` | Magic's antenna check on every layout |
| `make sim BENCH=ota_b CORNER=tt` | one bench deck in plain ngspice at one corner, without sign-off |
| `make simdeck BENCH=ota_b CORNER=tt` | writes the deck that `make sim` runs (`build/sim/BENCH_CORNER/deck.spice`) and stops |
| `make study` | the design-centre study (`model/study.py`), outside CI (its last run and run time are in chapter Study): writes `doc/study/results.json` and the plots, then the chapter's tables in `doc/study/tables` (`model/study_tables.py`) |
| `make clean` | removes `build/` |

A layout is built by running `cells/NAME/layout.tcl` in Magic in batch mode from the repository root. Each OTA cell script calls the shared driver `scripts/ota_layout.tcl` with its folder, which reads `sizes.tcl` and writes `build/layout/NAME.gds`. The script of `arkos_nres` draws its two OTAs and the top itself and uses the same driver's batch wrapper (`write_layout`) to write the cell. Netlists and bench decks are written by `scripts/netlist.sh` through xschem. Each output has its own file, so `make -j` is safe.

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

`signoff` is the project's sign-off command, and the project needs it. `make` runs `signoff run signoff/arkos.toml` whole on what it has just built and fails when that fails. Only a run whose verdict is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` exits 0 and means that every failing item is listed in `signoff/pending`. The verdict is the last line that `signoff` prints. Under `make` the stage timing `stage signoff: N s` follows it, and under `make test` further stage timings follow, so the verdict is the line that starts with `SIGNOFF`.

`signoff run` also compares `signoff/arkos.limits.toml` with the locked specification, but only where the team's shared specification folder sits beside the repository. A clone elsewhere reports the check `lock` as N/A.

A run writes its reports to `build/signoff/arkos/`. `report.json` holds the verdict and the worst corner of each row. Every row at every corner is in `spec/values.csv`, and every figure that a testbench printed, with or without a row, is in `spec/BENCH/CORNER/run.log` (for example `spec/ota_a/tt/run.log`, and `spec/ota_a/tt_sample_N/run.log` for the mismatch samples).

### What sign-off does not judge

| Item | Sign-off | What the project does |
|---|---|---|
| antenna rules | not run (its DRC note says so) | `make antenna` runs Magic's `antennacheck` with the kit's antenna rules on every layout and fails on any violation. It runs in CI before sign-off, stands in until sign-off runs antenna rules, and is listed in `signoff/pending` with a reason that starts with `tool:`. `tests/test_antenna.py` draws a gate on a met1 strip of 41 um and 42 um, on either side of the met1 sidewall ratio of 400 (398 and 408 by hand), and the check passes the first and fails the second. |
| density and fill | run only on a cell marked as a finished tile (`density = true`) | The OTA cells are not tiles and are not checked. `arkos_chua` is the finished tile and gets `density = true` in stage 4. |
| wire resistance | extracted only with `parasitics = "rc"` | The OTA cells are extracted with `parasitics = "c"`. Their wires are short against their resistances (the degeneration and output resistances are 50 kohm and more), and a sign-off run with `"rc"` (commit 45a29a3, outside CI, 2026-12-24) moved every figure at every corner against the run with `"c"` at 678cc52 (same layouts and benches) by at most 0.3 % in gm, 0.4 % in gain, 0.6 % in supply current and phase, one 2 mV step in range and 0.04 mV in offset. The state nodes v1, v2 and v3 carry long routes and the capacitor array, so `"rc"` is taken for `arkos_chua` from its first layout (stage 4). |
| voltages across devices | not checked | The supply is at most 1.26 V, and every device is rated for 1.8 V or more. |

## Models

Every deck, template and fallback loads the PDK's combined model library, `libs.tech/combined/sky130.lib.spice`, and no other (design review, finding R13). `tests/test_models.py` checks this over every file of the project. CORNER is a corner name of `signoff/arkos.limits.toml` (`tt`, `ss_cold`, `ff_hot`, `fs_cold`, `sf_hot`) or its process alone. The kit pairs passive corners only with typical transistors, so `make sim` loads the transistor section of the corner and then the high or low resistor and capacitor parameters of the same library.

## Characterisation

The requirements name CACE for the datasheets. CACE is not used in stage 1, and `make sim` is the plain-ngspice fallback. PyPI serves CACE (`pip index versions cace` lists versions up to 2.13.0, and `pip download cace --no-deps` fetched `cace-2.13.0-py3-none-any.whl`), but it is not installed yet.

Four scripts in `benches/` characterise the OTAs beyond the sign-off rows. None of them runs in CI except through the `built` tests. The results of the first three and the runs that made them are in the design notes, chapter Transconductors, and those of `offset_split.py` are in `model/offset_split.csv`.

| Script | Output |
|---|---|
| `python3 benches/crosscheck.py all` | gm of `arkos_ota_g` against a hand calculation, offset sigma of `arkos_ota_a` against the Pelgrom estimate, and the slopes, E+ and asymmetry sigma of `arkos_nres` against hand values (`nres`) |
| `python3 benches/branches.py` | current of each branch of every OTA at the five corners, schematic netlists |
| `python3 benches/crossings.py --netlists build/signoff/arkos/netlists` | every OTA bench at the four crossings, on the netlists extracted by a sign-off run |
| `python3 benches/offset_split.py --jobs 4` | offset sigma of every OTA at the five corners over 30 mismatch samples, whole and in two parts (the input pair and degeneration, and every other device), with how far the second part moves the centre of the linear range. It runs on the netlists extracted by the sign-off run in `build/signoff/arkos` and writes `model/offset_split.csv` once every cell and corner has run, also when a check fails. |

Each script exits 0 when its checks hold, 1 when a check fails, and 2 when it cannot run (a missing or garbled figure, file or library section). `make sim` prints every figure and every `not measured:` line of the testbench, and fails when ngspice reports an error, so a figure that a row judges and that cannot be measured fails it (Transconductors, section Figures).

## Model

The numpy model of the oscillator is in `model/`. It needs the Python packages of `requirements.txt` (numpy, scipy and matplotlib besides pytest and klayout), which `.ci/run` installs into `.venv`.

| Command | Output |
|---|---|
| `python3 model/normalise.py` | alpha, beta, a and b from the paper's Table I; with `--centre ALPHA BETA A B` and the circuit options, the circuit values of a centre |
| `python3 model/classify.py TRACE.csv --breakpoint E` | the double-scroll verdict of an orbit with the counts behind it; TRACE.csv holds time and v1 - vgnd with one header line, E is in the unit of the second column |
| `python3 model/ota_figures.py` | `model/ota_figures.csv` (the OTA figures that the study reads), `model/nres_figures.csv` and `model/cell_figures.csv` from the sign-off run in `build/signoff/arkos` |
| `python3 model/study.py` | the study that `make study` runs; `--figures`, `--nres`, `--cells` and `--split` name its input tables |
| `python3 model/study_tables.py` | the tables of chapter Study from `doc/study/results.json` and `model/offset_split.csv` |

`classify.py` exits 0 with either verdict, and with its own status for each kind of bad input (listed by `--help`): a missing file, no samples, a row without two columns, a value that is not a number or not finite, time not strictly increasing, fewer than 200 samples, or a breakpoint that is not positive.

## Repository

| Folder | Contents |
|---|---|
| `lib/arkos/` | the Magic Tcl package `arkos` |
| `cells/NAME/` | schematic, symbol, sizes and layout script of each cell |
| `benches/` | xschem testbenches (generated from the sizes by `scripts/bench.tcl`) and characterisation scripts |
| `rules/` | the project's guard-ring deck (KLayout Python) and antenna check (Magic Tcl) |
| `model/` | normalisation, orbit classifier, normalised and circuit models, node capacitances and tank, design-centre study, the figures of a sign-off run and the offset split |
| `signoff/` | `arkos.toml`, the locked `arkos.limits.toml`, `pending` |
| `scripts/` | netlisting, schematic generation and the OTA layout driver |
| `tests/` | tcltest and pytest suites, `cases/` (own inputs), `faults/` (patches) |
| `doc/` | design notes, the design review, and the study with its generated results and plots in `doc/study/` |
