# irlpi

irlpi asks whether the RC pi model with effective capacitance is enough for sign-off when an ASAP7 sequential cell drives a long upper-metal wire inside a bus, or whether inductive coupling moves the delay further than that model admits. It repeats the experiment of Ogasahara, Hashimoto and Onoye, "Measurement of Inductive Coupling Effect on Timing in 90nm Global Interconnects" (CICC 2006), in ngspice on the ASAP7 kit.

Every number irlpi writes comes from its own ngspice runs on the kit's transistor netlists. No table is copied from a shipped library.

## Commands

Both commands set up a Python 3.11 environment in `build/venv` on their own and install irlpi into it. The set-up takes `$PYTHON` when it is set, otherwise `python3` when that is 3.11, otherwise `python3.11`, and stops when neither is 3.11. After a first run the command is `build/venv/bin/irlpi`, or plain `irlpi` once `. build/venv/bin/activate` has been sourced.

    sh tools/release.sh     # main job: irlpi char --all at tt into lib/tt, the constraint, current, leakage, driver and pi and Ceff checks and reports, the RC sweeps
    sh tools/check.sh       # tests: unit tests, DFFHQNx1, INVx1 and INVx2 rebuilt afresh and checked, current, leakage and driver checks, a short sweep, the pi and Ceff check on two nets, signoff run, open items

`.ci/run` runs the second. It needs no HOME of its own.

## Requirements

| tool | use |
|---|---|
| Python 3.11 with `venv` | irlpi itself (`python3` or `python3.11`, or the one `PYTHON` names) |
| ngspice 45 with OSDI | every simulation |
| `signoff` | the project's sign-off; only a run that ends in SIGNOFF PASS is signed off |
| ASAP7 in `$PDK_ROOT` (default `/opt/pdk`) | cell netlists, BSIM-CMG models and `bsimcmg.osdi` |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) | the asap7 platform's Liberty header, LEF and layer RC data |

irlpi and the scripts take the default kit folders above when `$PDK_ROOT` or `$FLOW_HOME` is unset or empty, and a kit folder that is not there is an error naming its variable.

`signoff` is installed and tested on the machine, and the project does not copy or wrap it. `signoff run signoff/irlpi.toml` ends in SIGNOFF PASS, SIGNOFF OPEN (every failure is on `signoff/pending`) or SIGNOFF FAIL. Only SIGNOFF PASS is signed off, and no release is cut while `signoff/pending` holds a row.

## Use

    irlpi char --cells DFFHQNx1_ASAP7_75t_R --corner tt
    irlpi char --all --corner tt --lib lib --jobs 8

    irlpi bus --driver ICGx3_ASAP7_75t_R --layer M7 --length 300um --aggressors 8 --context M6/M8 --return none

    irlpi sweep --skew -100ps:200ps --step auto

    irlpi check constraints --cells DFFHQNx1_ASAP7_75t_R --points short
    irlpi check currents
    irlpi check leakage
    irlpi check driver --bus DFFHQNx1_ASAP7_75t_R_M7_300um_w0.032_s0.032
    irlpi reduce --bus ICGx3_ASAP7_75t_R_M7_300um_w0.032_s0.032
    irlpi check pi-ceff --playback --bus DFFHQNx1_ASAP7_75t_R_M7_300um_w0.032_s0.032

The work folder is `build/irlpi` under the current folder unless `--work DIR` is given, before or after the command (`irlpi --work DIR char ...` or `irlpi char ... --work DIR`). The study domain (`--study`, default `study.toml`), the committed library read by the check (`--lib`, default `lib`) and the accuracy bounds in `spec/accuracy.toml` are found in the project root from any folder. A path given on the command line is taken relative to the current folder. Every option is checked before the first run, and only the corner tt is built so far.

One command at a time works in a work folder. A second command on the same folder is refused and told which process holds it. Ctrl-C or SIGTERM ends the running ngspice processes at once and keeps every finished point in the cache. The cache is keyed by what each deck contains, not by where the work folder lies, so a copied or moved work folder keeps its cache. Each entry carries its key, its point and a digest of its figures, and an entry that cannot be read or does not match stops the command with the file named; removing that file simulates the point again.

`irlpi char` writes one Liberty file for each cell to `WORK/lib/CORNER/CELL.lib`. It prints each stage's time and the progress of the ngspice runs. Finished runs are cached in `WORK/cache`, so a stopped run resumes where it left off. The CI stage "rebuild the CI sample at tt" (DFFHQNx1 with INVx1 and INVx2, from an empty library folder) took 630 s on 2 cores in the `.ci/run` of commit 4d707b5 while other work ran on the machine's remaining cores, 517 s of it in the constraint searches and 88 s in the delay, power, capacitance and leakage runs, whose windows grew for the output current samples. The same stage took 448 s (368 s of constraint searches) in the `.ci/run` of commit bb5e079 on an otherwise idle machine, and 1147 s in that of commit 742c3d7, before the searches started from a clocked state. The `.ci/run` of commit 4d707b5 took 1180 s in all, 170 s of it in the driver playback. The method is described in `doc/characterisation.rst`.

`irlpi bus` builds the nine-wire RC bus of the reference paper on the platform's layer data, settles its segment count and runs the quiet victim. It writes `WORK/bus/NAME/bus.json` and is described in `doc/bus.rst`. Its cells, layer, widths, length and receiver load must lie within the study domain, held-out lengths and loads included, its aggressor count must be the study's, and a segment count given by hand is 1 to 160. Every time in `bus.json` is in ps, its `units` entry names every unit, and its `digest` lets a sweep refuse a record that was edited. `--context` names the layers below and above the bus as BELOW/ABOVE (default `M6/M8`), with `none` for an open side.

`irlpi sweep` runs the bus that `irlpi bus` wrote last (or `--bus NAME`) over a list of aggressor skews, for both aggressor directions and both victim edges unless `--direction` or `--victim-edge` picks one, with the aggressors that `--active` names switching. `--step auto` is half the mean measured delay of an INVx1 driving a second INVx1 gate, whose output is left open. The range must lie within `domain.skew_ps` of the study. Each case has one file, `WORK/sweep/BUS/CASE.csv`, with its summary beside it. A second sweep of a case adds its points to that file, keyed by skew, and a skew already there must agree with it. A curve whose window the range cuts is reported with its value. It is described in `doc/sweep.rst`. The release run of the study's sweeps is `tools/sweep_release.sh`, part of the main job, and `reports/sweep_rc.md` gives its results.

`irlpi check constraints` runs fresh setup, hold and pulse-width searches and long energy runs between the grid points of the committed library, writes `WORK/check/constraints.csv` and exits non-zero when a point misses its bound. It is described in `doc/verification.rst`.

`irlpi check leakage` solves every leakage state of each committed library again on the cell with its parasitic resistors multiplied by 1000, under both of ngspice's solvers (KLU and Sparse), holds the two within 1 percent of each other and the written figure within 5 percent of them, writes `WORK/check/leakage.csv` and exits non-zero on a miss.

Every timing arc of the written Liberty carries the cell's output current as composite current source groups (`output_current_rise` and `output_current_fall`), taken from the same transients as its delay tables. `irlpi check currents` holds the charge of every vector to the load times the supply and OpenSTA's `ccs_ceff` delay at one point of each arc to the table, and writes `WORK/check/currents.csv`. `irlpi check driver` reads the current-source driver back from the Liberty files, drives every table load and the coupled network of each bus named by `--bus` with it, holds the delays and slews to the tables and the bus run, and writes `WORK/check/driver.csv`. Both exit non-zero on a miss. `tools/current_source_report.py` writes `reports/current_source.md`, which sets ngspice, OpenSTA and the driver side by side on the default nets. The driver and the bus networks are described in the reference manual under Bus net for timing tools.

`irlpi reduce` computes the exact moments of the admittance that the victim's driver sees on the coupled bus and on the victim with its coupling grounded at Miller factors 0, 1 and 2, fits the O'Brien and Savarino pi to each, iterates Ceff against the driver cell's own NLDM tables, and gives the driver-pin and far-end delay and slew of both victim edges. It writes `WORK/reduce/NAME.json`. `irlpi check pi-ceff` does the same for each bus it is given and holds irlpi's figures to the bus run within the specification's 5 percent or 2 ps, with the usual model's figures beside, writes `WORK/check/pi_ceff.csv` and exits non-zero on a miss. `--held-out` also fails unless every held-out driver, length and receiver load of the study is covered, and `--playback` runs the reduction's linear decks in ngspice as a second simulation. `tools/pi_ceff_report.py` writes `reports/pi_ceff.md`, which sets irlpi, the usual model and OpenSTA's delay calculators side by side. The method is described in the reference manual under Bus net for timing tools, Reduction.

## Layout

| path | content |
|---|---|
| `irlpi/kit` | kit paths, netlist preparation, Liberty header, LEF and layer RC data |
| `irlpi/spice` | deck templates, the ngspice worker pool and the result cache |
| `irlpi/char` | the cell table (`cells.toml`), delay, transition and pin capacitance measurement, the load index |
| `irlpi/liberty` | Liberty writer, reader and table lookup |
| `irlpi/bus` | bus geometry, RC ladder, its numpy solution, and the bus decks |
| `irlpi/sweep` | the skew list, the sweep runs and their curve summary |
| `irlpi/reduce` | the coupled bus network, the current-source driver and its playback, the bus net's SPEF and OpenSTA run |
| `irlpi/check` | the project's own checks (constraints and energy between grid points, output current vectors, leakage, driver playback, pi and Ceff) |
| `sta` | the Yosys mapping script and its small design, the OpenSTA script of a bus net |
| `study.toml` | the study domain and its held-out lengths and loads |
| `lib/tt` | the committed library, one generated file for each cell |
| `signoff` | the signoff configuration and the open items (`pending`) |
| `spec` | the locked accuracy bounds |
| `doc` | the reference manual and the design review table |
| `reports` | short reports, each naming the run that made it |
| `tests` | unit tests, own inputs in `cases`, files from elsewhere in `fixtures`, planted faults in `faults` |
| `shared` | the reference paper |
