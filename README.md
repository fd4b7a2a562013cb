# Eucrest

Eucrest draws the front end of a 5-bit flash ADC from each kit's own design rules. The front end has 31 comparators on a resistor ladder, and each comparator is a resistor-loaded preamp followed by a StrongARM latch and an SR latch. Every cell is built from the `eucrest` library of layout primitives (fingered transistors, differential pairs, current mirrors, resistors and the reference ladder, guard rings, tap and well strips), which draws with gdstk and checks geometry with klayout.db. The schematic of each cell is written from its device list, never from the layout, so LVS compares two independent descriptions.

The same code draws both kits, sky130A and ihp-sg13g2. Only the rule file in `eucrest/kits/`, the device names and the sizes in `specs/flash5.yaml` differ. The plan is in the Eucrest architecture, sections "Primitives" and "Build".

## Getting started

On a fresh machine, install the Debian packages, make a venv with the project in it, and then build and check it with the venv active:

```
apt-get install make python3-venv
python3 -m venv ~/venvs/eucrest
. ~/venvs/eucrest/bin/activate
pip install -e '.[test]'
make
make check
```

The venv must stay active (its `bin` folder first on PATH) while `make check` runs. The fault builds and the bench post scripts that signoff starts in its copy of the tree call `python3` from PATH, and they need gdstk, klayout, NumPy, SciPy and PyYAML.

`make` builds every cell of every kit that has a rule file, sky130A and ihp-sg13g2. The block `flash5` is built for sky130A only, because the ihp-sg13g2 comparator is wider than the ladder's 12 um tap pitch. `make` then extracts `flash5`, the comparator and the ladder on sky130A with resistance, reduces each network and checks it (`make rc`, below). `make check` runs the tests, the build, the kit's KLayout LVS deck on ihp-sg13g2, the RC extraction and the structure check, then sign-off of `signoff/flash5_sky130.toml` and `signoff/flash5_sg13g2.toml`, side by side with four cores each. `bash .ci/run` does the same from nothing, as CI does, with the same steps and a venv in a scratch folder.

## Tools

The Python packages come from `pyproject.toml`. Sign-off needs `signoff`, which is installed on the machine with the EDA tools it calls (Magic, Netgen, KLayout, ngspice) and the kits under `$PDK_ROOT` (`/opt/pdk`). `make rc` calls Magic and ngspice itself, and `signoff extract` for its reference. `make klvs` runs the kit's own LVS deck, `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py`, with the Python in `$PYTHON_EXE` (`/opt/eda/bin/python3` when unset), which must have the klayout module, and with `klayout` on PATH. None of these is a Debian package, so `.ci/run` does not install them.

A design is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything which failed is listed in `signoff/pending`, and `make check` accepts it while those rows are open.

## Make targets

| target | what it does |
|---|---|
| `make`, `make all` | `eucrest build` for every kit in `eucrest/kits/` into `build/KIT/`, then `make rc` |
| `make build`, `make build KIT=sky130A` | the build alone, of every kit or of one |
| `make rc` | the build, then our own RC extraction of `comparator`, `ladder` and `flash5` on sky130A into `build/sky130A/rc/CELL.spice`: Magic runs `eucrest/rcx/rc.tcl` on a flat copy of each cell, `signoff extract signoff/rc_reference_sky130.toml` gives signoff's RC netlist beside it, `eucrest.rcx.reduce` reduces Magic's network, and `eucrest.rcx.check` prints the DC error, capacitance and size of every net and fails on any limit missed (`specs/extraction.yaml` holds the size limits); `make rc-only` skips the build |
| `make test` | pytest; a run that collects no test fails |
| `make klvs` | the kit's KLayout LVS deck on every cell of `signoff/flash5_sg13g2.toml`, from `build/ihp-sg13g2/gds/CELL.gds` and `build/ihp-sg13g2/cdl/CELL.cdl`, each in its own run folder `build/klvs/CELL`, `KLVS_JOBS` (4) at a time; prints one line a cell and fails when a cell does not match, when the deck, the Python with klayout or a view is missing, or when the deck's summary or LVS database cannot be read (below) |
| `make structure`, `make structure KIT=sky130A` | the structure check (guard rings, dummies, centroids) on every built cell of each kit; failures listed as `misses:structure:` rows in `signoff/pending` are printed but pass |
| `make signoff` | the build, then `signoff run` on both configurations, side by side, sky130A on 6 cores and ihp-sg13g2 on 2 (`JOBS_flash5_sky130`, `JOBS_flash5_sg13g2`); sky130A's run holds the trip bench at three corners and its two block faults, about 36 minutes on 8 cores (*CI time budget*, section "CI with the trip bench") |
| `make check-estimator` | both estimator solutions on the saved 5-bit case `tests/cases/flash5_transitions.txt`, against the known shift and the ramp INL |
| `make check-paper` | the behavioural 10-bit study against the `paper_l2` and `paper_alpha` rows, which signoff cannot run (see `signoff/pending`) |
| `make check` | test, the estimator and paper checks, build, KLayout LVS, RC extraction, structure check and sign-off, each with its time, then prints `signoff/pending`; fails if any stage fails |
| `make clean` | removes `build/` |

## KLayout LVS on ihp-sg13g2

`make klvs` runs the deck as installed, once a cell:

```
$PYTHON_EXE run_lvs.py --layout=CELL.gds --netlist=CELL.cdl --topcell=CELL --run_mode=deep --run_dir=build/klvs/CELL
```

`--run_mode=deep` keeps the hierarchy, and the deck's default simplification joins parallel fingers and series strips on both sides, so `--combine_devices` adds nothing. No port is ignored and no net is joined implicitly. The deck exits 0 whether or not the netlists match, so `make klvs` takes the verdict from the deck's summary table (status, mode and outcome, each exactly once) and reads the cross reference of `CELL.lvsdb` for the device counts and the pairs that differ. A PASS whose database does not match, a missing table or database, a non-zero exit and a run past 600 s all fail. Each cell takes about 3 s (design document, section "KLayout LVS on ihp-sg13g2").

## Runs outside CI

These take longer than CI allows, and their figures go into the documents with the commit that made them.

| command | what it does |
|---|---|
| `benches/trip_rc.sh CORNER FOLDER [PATCH]` | the trip bench on the RC-extracted `flash5` at one corner, in a clone of HEAD made in `FOLDER`, with a fault patch from `tests/faults/` applied to the clone if one is named; on signoff's RC netlist about two hours a run (*Static results of flash5*), and with `EXTRACTION=own` in the environment on our own RC extraction |
| `benches/timing/rc_cycle.sh FOLDER NAME=NETLIST ...` | seconds a 50 MS/s cycle of several extracted `flash5` netlists, run side by side, and their ratio to the first (*CI time budget*) |
| `benches/timing/flash5_tran.sh [RUN] [FOLDER]` | start cost and seconds a clock cycle of the extracted block from a sign-off run's netlist (*CI time budget*) |
| `benches/timing/time_decks.sh RUN [FOLDER]` | seconds a clock cycle of the extracted comparator, alone and as 31 copies (*CI time budget*) |
| `make study` | the comparator study at schematic level on both kits: the three candidates of `benches/study/study.toml` through the comparator benches and the study's own decks at four corners, `STUDY_JOBS` (6) runs at a time into `build/study/KIT/`, then their table against the configurations' rows and each candidate's floorplan; reads the build and `make rc`'s ladder, takes about 9 minutes on 8 cores, and fails when a run fails (design document, section "Comparator study") |

## Command line

```
eucrest build --kit sky130A --spec specs/flash5.yaml [--out DIR] [--cell NAME ...]
eucrest prim tapstrip --kit sky130A [--out DIR] length=5
```

Each cell is written as `gds/CELL.gds`, `spice/CELL.spice` and `cdl/CELL.cdl` under the output folder, which is `build/KIT` by default. The SPICE file is the simulation netlist, which calls every kit device as a subcircuit (`X`), as the kits' ngspice models define them. The CDL file is the same device list written for a KLayout LVS deck: transistors as `M` and resistors as `R` cards, and every device whose terminals all sit on one net (the dummies) left out, because the ihp-sg13g2 deck removes such devices from the layout's netlist. `--cell` builds only the named cells. `prim` draws one primitive with `key=value` parameters, where a value is read as an integer, a number or else a word.

Bad input (an unknown kit, a spec with a missing or garbled key, an unknown primitive or cell, a parameter without `=` or with a bad value) prints one line to stderr and exits with status 2. Every cell is drawn before anything is written, so a failed run leaves the output folder as it was.
