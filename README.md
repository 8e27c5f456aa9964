# Nyara

Nyara is a Python library that draws SKY130 analog layout primitives with
gdstk. Every primitive is written as a GDS cell, a SPICE subcircuit and a pin
list, and each is clean in DRC and LVS on its own. The library is proved on the
analog half of a digital-LDO droop detector. A constant-gm bias with native
cascodes and start-up feeds a two-stage continuous-time comparator with 3-bit
tail trims, which asserts DROOP when VREG falls below VREF_DROOP = 750 mV, at
VIN from 1.2 V down to 0.9 V. The primitives are signed off, the bias cell is
laid out and signed off, and the comparator and the whole detector are judged
on their schematic until their layout is drawn.

## 1 Getting Started

### 1.1 Commands

Two commands run everything. `make` builds every cell, signs it off and runs
the own checks, and `make test` runs the tests and then `make`. CI (.ci/run)
calls `make test`.

```
make          # views in build/, signoff run of every configuration, own checks
make test     # pytest, then make
```

In the CI run of section 1.3 (`bash .ci/run` at cf07913), `make test` took
2234 s on two cores of a clean clone, 245 s of it in pytest, so `make` alone
takes about 33 minutes.

The project needs `signoff`, the installed sign-off command, which judges
every layout and figure (`signoff help`). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in signoff/pending, and
the run exits 0. SIGNOFF FAIL and SIGNOFF ERROR fail CI. In `make all` at
e77dddb, signoff/primitives.toml ended SIGNOFF PASS and
signoff/droop_detector.toml ended SIGNOFF OPEN, because the detector's rows
wait for its layout.

### 1.2 Prerequisites

The project needs Python 3.11 and the tools below on the PATH. The versions
are those of the runs named in the documents.

| Tool | Version |
|---|---|
| signoff | 1.6c |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| ngspice | 45 |
| sky130A process kit | open_pdks 1.0.493 |

The remaining settings are listed below.

| Need | Setting |
|---|---|
| process kit | PDK_ROOT names the folder that holds sky130A |
| design documents and lock | the folder shared sits beside the clone, as ../shared, and holds lock/ |
| floorplan pictures | PYTHON_EXE names a Python with the klayout module (`make picture` only) |
| Python packages | access to PyPI for the packages pinned in pyproject.toml (gdstk, numpy, matplotlib, and pytest and spicelib for the tests), which `make .venv/.done` installs |

The locked limits signoff/*.limits.toml are copies of ../shared/lock, and
`signoff lock` compares the two.

### 1.3 CI Time

CI runs on a clean clone with an empty HOME, pinned to two of the machine's
eight cores by taskset. The table gives the steps of one CI run, `bash .ci/run`
at cf07913, which passed in 37 minutes. signoff prints the seconds of each
check, and runs some checks side by side, so the checks' seconds of one
configuration do not add up to its run.

| Step | Seconds |
|---|---|
| .venv and packages | 25 |
| pytest, 812 tests | 245 |
| signoff run signoff/droop_detector.toml, spec check | 1736 |
| signoff run signoff/droop_detector.toml, faults (two entries) | 124 |
| signoff run signoff/droop_detector.toml, drc, lvs and pex | 11 |
| signoff run signoff/primitives.toml, longest check (faults) | 27 |
| `make test`, whole | 2234 |

The spec check's time is spent in the benches below, each the sum of its runs'
seconds read from the run folders' file times, on one core each, so about half
of it passes on two cores.

| Bench | Runs | Core seconds |
|---|---|---|
| aggressor | 14 | 1321 |
| trim (with trim_monotonic_mc) | 94 | 775 |
| trip (offset rows, 40 samples) | 320 | 589 |
| delay | 56 | 262 |
| startup | 14 | 199 |
| bias_startup | 14 | 125 |
| rejection_ac | 14 | 79 |
| rejection_step | 7 | 40 |
| quiescent | 14 | 24 |
| bias | 21 | 13 |
| bias_loop | 14 | 8 |

## 2 Make Targets

Every step is a make target. The own checks read the last sign-off runs in
build/signoff/primitives and build/signoff/droop_detector and stop with a
message when one of their files is missing. Only `signoff`, `all` and `test` start signoff. The targets are
listed below.

| Target | Does |
|---|---|
| `make`, `make all` | `make signoff` (views first), then `make checks` |
| `make test` | `make pytest`, then `make all` |
| `make pytest` | runs the tests in tests/ |
| `make .venv/.done` | creates .venv and installs the packages of pyproject.toml |
| `make views` | `make bias` and `make detector`, then the GDS, netlist and pin list of every catalogued cell in build/ |
| `make bias` | the bias cell's netlist, build/spice/constant_gm_bias.spice, from sizing/detector.toml |
| `make detector` | the whole detector's netlist, build/spice/droop_detector.spice, from sizing/detector.toml |
| `make picture` | the bias cell's floorplan picture, doc/images/constant_gm_bias.png, drawn by KLayout after `make views` |
| `make signoff` | `make views`, then `signoff run` on every configuration in signoff/ |
| `make checks` | the five own checks below |
| `make decap-hand` | the decap bench's density against the kit's area formula by hand |
| `make mirror-hand` | the mirror bench's output currents against the drawn finger counts |
| `make centroid` | the gate centroids of every catalogued pair and mirror row |
| `make layout-effects` | diffusion stress from the drawn GDS and extracted pair wiring capacitance |
| `make rejection-cross` | the small-signal trip slope at ss_cold and 0.9 V against the stepped secant, from the last detector run |
| `make bench` | the generation time of every catalogued cell, median of 7 runs |
| `make gmid` | the gm/ID tables and the Pelgrom file under sizing/, with their plots in doc/ |
| `make sizing` | the sizing file sizing/detector.toml and the sizing report doc/sizing.md |
| `make bias-probe` | the bias cell's operating point on its schematic at every corner and supply |
| `make aggressor-margin` | the smallest clean VREG margin under the aggressor at tt and ff_hot, 1.2 V, codes 4/4 and 7/7, on any netlist (MARGIN_NETLIST, MARGIN_STEPS) |
| `make bias-loop-probe` | the bias cell's loop margin on a copy opened at the follower's gate |
| `make clean` | removes build/ |

`make gmid`, `make sizing`, `make bench` and the three probes are not part of
CI. Their committed outputs are read by the tests. `make -n TARGET` shows the
commands of a target without running them.

Two configurations exist: signoff/primitives.toml for the primitives and
signoff/droop_detector.toml for the detector's blocks. nyara/catalog.py lists
the drawn cells of each, and `python -m nyara.build --config NAME` writes only
those of one.

## 3 Folder Layout

The repository is laid out as below. Build outputs go under build/ and are
never committed.

| Path | Contents |
|---|---|
| nyara/ | the library core: errors, the ngspice runner and corner table, layers, rules, geometry, cells, routing, netlist writer, catalogue and build |
| nyara/primitives/ | one module per primitive family |
| nyara/blocks/ | the bias cell, comparator, detector, deep n-well tub and routing channel |
| nyara/checks/ | the own checks and the bias loop probe |
| nyara/sizing/ | gm/ID sweeps, table reading, Pelgrom samples, the sizing code and its report |
| sizing/ | the committed gm/ID tables, pelgrom.csv and the sizing file detector.toml |
| benches/ | the ngspice decks that signoff runs, one per bench |
| benches/lib/ | parts shared by several benches |
| benches/probes/ | decks of the probes run outside signoff |
| signoff/ | NAME.toml configurations, the locked NAME.limits.toml copies, pending |
| doc/ | the datasheets, the design review table, the sizing report and their plots |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for the deliberate bug patches |
| .ci/run | the CI entry, which calls `make test` |
| Makefile | every build and check step |

## 4 Documents

The documents of the project and its design are listed below.

| Document | Where | Holds |
|---|---|---|
| Nyara Primitives | doc/primitives.md | the primitives' datasheet: parameters, ports, own checks, figures after extraction, generation times |
| Droop Detector | doc/detector.md | the detector's datasheet: sizing, bias cell, comparator and the benches' figures |
| Detector Sizing | doc/sizing.md | the sizing report, written by `make sizing` |
| Droop Detector Design Review Cases | doc/design_review.rst | every review finding with its fix and the run that covers it |
| Nyara Architecture | ../shared/architecture.md | the plan: design, specification, benches, build order |
| Design Review | ../shared/design-review.md | the findings against the plan |
| House Style | ../shared/style.md | how code and documents are written |
| Examples to Follow | ../shared/examples.md | the field's code that the project takes as models |
| References | ../shared/references/README.md | the index of the papers the detector follows |
