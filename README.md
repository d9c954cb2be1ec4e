# fatcasc

fatcasc sizes broadband receiver front-end blocks on IHP SG13G2. It is a Python package on numpy, scipy and optuna that drives ngspice in batch mode, with hand equations fed by its own device tables, a netlister for each block and an optimiser that re-checks every candidate in ngspice at the corners of the block's specification.

The first block is `rx_amp`, a differential npn13G2 cascode with capacitive cross-coupling between the common-base emitters (the gm-boosted cascode paper, Section II). Its datasheet and hand calculation are in `doc/rx_amp.md`, the hand equations and their comparisons with ngspice in `doc/equations.md`, the boost study in `doc/boost_study.md`, and the design review findings with their cases are in `doc/design_review.rst`.

## Set-up and use

On a fresh machine of the project's kind, these two commands do all the set-up and the work:

```
make          # main job: install, build every netlist and layout from the design points, run signoff
make test     # the tests: the same build, pytest, signoff on what was just built, then the pending list
```

Both install the Python package and its test dependencies (`pip install -e '.[test]'`) and the few Debian packages they need. CI runs `.ci/run`, which calls `make test`.

| target | what it does |
|---|---|
| `make cells` | writes `build/cells/NAME.spice` from `designs/NAME.toml` (`fatcasc netlist NAME`), and `rx_amp_c0.spice`, rx_amp without its coupling capacitors, from `designs/rx_amp.toml` |
| `make layout` | runs `layout/NAME.py` in `klayout -zz -r` with the SG13_dev PCells and writes `build/gds/NAME.gds`, and `rx_amp_c0.gds` from the same script |
| `make views` | draws `doc/NAME.png` from the built layout and `doc/rx_amp_psrr.png` from the last `signoff run` (`fatcasc view psrr`), for the datasheet |
| `make tables` | characterises npn13G2, sg13_hv_nmos, sg13_lv_nmos, rppd and cap_cmim into `data/` (`fatcasc tables`, about 2.5 minutes on four cores); the tables are committed, so neither CI nor `make test` runs it |
| `make studies` | the operating points behind the hand calculation, the offset study of rx_amp, which writes `doc/rx_amp_offset.csv`, the self-heating study, the hand equations against the benches at each corner, the noise contributions of rx_amp by device, the long opposite run and its return edge through 100 nF couplings at slow_cold_high, and the boost study (`fatcasc sweep boost`, about 25 s on four cores), which writes `doc/boost_study.csv` and `doc/boost_study.png` |
| `make signoff` | `signoff run signoff/NAME.toml` on what was just built |
| `make pytest` | the unit and comparison tests |

## Sizing

`fatcasc size rx_amp --trials N --seed S` sizes rx_amp with an optuna study. Each trial is screened by the hand equations at every corner and, if it survives, re-checked with the benches of `signoff/rx_amp.toml` on its schematic at every corner. The study is kept in `build/size/studies.db` unless `--storage` names another optuna storage URL, and running the same command again resumes it up to N trials. The best trial is written to `build/size/rx_amp.toml` with every trial in `build/size/rx_amp_trials.csv`, and `--write` also replaces `designs/rx_amp.toml` once that trial meets every binding row. `--jobs` caps the ngspice runs at once, which otherwise follow the CPU affinity set, so two commands side by side are started with `taskset` on disjoint CPUs. The screen, the objective and the last full study are described in `doc/optimiser.md`.

## Tools the project needs

The machine image provides ngspice 45, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff`. `make setup` looks for each and stops if one is missing.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts the layout, runs the benches in `benches/` on the extracted netlist at every corner of `signoff/NAME.limits.toml` and plants the faults of `tests/faults/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| `fatcasc/` | the package: kit data, batch ngspice, device tables, netlisters, hand equations and their figure code, and the studies that `fatcasc sweep` runs |
| `data/` | device tables (CSV) from `fatcasc tables`, committed with their generator |
| `designs/` | design points (TOML) |
| `cells/` | generated schematics, committed for review and checked against the built ones |
| `benches/` | ngspice decks shared by the tool and signoff |
| `layout/` | KLayout scripts, one for each block |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `studies/` | studies run outside CI, whose figures the datasheets quote |
| `doc/` | datasheets, the design review table and the studies' tables |
| `tests/` | pytest, `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |

The limits files in `signoff/` are copies of the locked specification and are never edited here.
