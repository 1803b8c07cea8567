# egret-aging

egret-aging gives timing-tool builders reference data on how bias-temperature
instability (BTI) moves the delays of sky130_fd_sc_hd cells. Each cell is
re-extracted from the kit's layout with Magic, characterised in ngspice with the
kit's combined device models, and written as NLDM Liberty that OpenSTA and Yosys
read, one file per cell. The aged library adds one cell per stress bin, with the
threshold shift of each transistor taken from a stated assumption, since the kit
carries no BTI data. A later study asks whether cheap workload proxies (signal
probability, flip-flop state, MISR signature with support-vector regression)
still rank workloads by that ageing, following "Fine-Grained Aging Prediction
Based on the Monitoring of Run-Time Stress Using DfT Infrastructure"
(sections IV to VI).

Built so far: the fresh tt library of the five cells (sky130_fd_sc_hd__a21boi_1,
nor3_4, mux2i_2, ha_2 and dfrtp_1, the flip-flop with its setup, hold,
recovery, removal and pulse-width tables), eight aged bins of them under the
first shift law with the shift proof and the invariants, and the mapping of a
small registered design onto them with Yosys, proved equal to its RTL and timed
in OpenSTA. Everything else of the plan is listed, with its reason, in
signoff/pending.

## 1 Commands

On a fresh machine, from the repository root:

    make         # installs requirements.txt, then runs the main job
    make test    # installs requirements-test.txt and patch, then the tests and the CI flow

The main job extracts the cells, characterises the fresh library and the aged
bins built so far, and runs the long checks on them (the invariants on every
entry, the sampling of the flip-flop bins, the dense constraint check, the
cell-centre check and the ageing-shift check at every interval centre), and
then samples the device tables of the own solver and checks them and their DC
operating point against ngspice (`make devices`). `make bench` times the
device tables on one core.
`make samples` builds the fresh library and the aged bins without the long
checks. `make test` is what .ci/run calls. `make grids` refines the delay grids
against ngspice and against the ageing change of the combinational bins, and
rewrites lib/tt/grids.json; it is run once per cell, and the grids are then
frozen. `make delta` rewrites each bin's record under lib/tt/law1/delta, which
names the arcs that leave the bin's Liberty because their ageing change misses
ngspice, and writes the bins' Liberty again.

Both commands install with pip into the Python that runs them, which is
`python3` on PATH. Another interpreter, such as a fresh virtual environment,
is chosen by activating it or by naming it (`make PYTHON=venv/bin/python`).
A named interpreter's folder is put first on PATH, because the sign-off runs
`python3` by name, and `make test` stops if `python3` is then still a
different interpreter. A system Python that is marked externally managed
(Debian 12, Ubuntu 23.04 and later) refuses pip, so a virtual environment must
be used there. `make test` installs patch with apt-get where it is missing.
GNU make, the tools of section 6 and the kit are not installed.

`EGRET_JOBS` sets the number of ngspice workers (default: one per core). Every
batch of ngspice runs prints its runs done of runs planned every 15 s, so no
step is silent for long.

## 2 Outputs

The commands build under build/. The main job then copies the library into
the committed lib/ and rewrites its reports under reports/. Table 1 lists the
locations, with the corner tt, the C view and the shift law law1 of the
committed files.

| Location | Contents |
|---|---|
| build/extract/c/, build/extract/rc/ | extracted netlists, one per cell and view |
| build/tt/c/fresh/tables/ | fresh tables, one JSON file per cell |
| build/lib/tt/c/fresh/ | fresh Liberty, one file per cell |
| build/tt/c/law1/aged/ | aged netlists, each with its record of gate probabilities and shifts |
| build/tt/c/law1/tables/, build/lib/tt/c/law1/aged/ | tables and Liberty of the aged bins |
| build/runs/ | ngspice decks and logs of every batch, one folder per job and cell |
| lib/tt/fresh/, lib/tt/law1/ | committed Liberty of the cells and bins, each beside the tables it was written from |
| lib/tt/grids.json | frozen delay grids, rewritten by `make grids` only |
| lib/tt/law1/delta/ | each bin's ageing-shift record: the points run and the arcs left out |
| reports/aged.rst, reports/sampling.rst | reports of the invariants and of the flip-flop sampling |
| reports/delta.rst | report of the ageing-shift check, rewritten by `make delta` (the committed one is the CI sample on the eight bins) |
| reports/shift_proof.rst | report of the shift proof, rewritten by `make test` |
| build/tt/devices/ | device tables, one .npz and one .json per transistor geometry (never committed) |
| reports/solver.rst | device table checks, table DC operating point and benchmark, one section each, rewritten by `make devices` and `make bench` |

The files under lib/ and reports/ are generated and committed with their
generator.

## 3 Bin names

An aged bin is named CELL_bDIGITS, with one digit per non-clock input in
Liberty pin order, each digit one of the seven stress levels of
doc/datasheet.rst, section 7. For example sky130_fd_sc_hd__a21boi_1_b336 holds
A1 and A2 at a signal probability of 0.5 and B1_N high. The clock pin of
dfrtp_1 takes no digit.

## 4 Reading the libraries

Every cell and every bin is a library of its own, so each file is read. In
OpenSTA:

    foreach library [glob lib/tt/fresh/*.lib lib/tt/law1/*.lib] {
        read_liberty $library
    }

In Yosys, the cells are read as black boxes for mapping with:

    read_liberty -lib lib/tt/fresh/*.lib lib/tt/law1/*.lib

## 5 Time and memory

`make test` took 2,665 s on 8 cores at commit 7c0ec7a (2026-12-21), which
added the ageing-shift check; the 2-core time has not been measured since.
Before it, `make test` took 1,802 s on 8 cores and 3,026 s under `taskset -c 0,1`, with
a peak of about 0.9 GB and 0.36 GB of resident memory, in the .ci/run of a
clean clone with an empty HOME on 2026-12-20 (commits 5ccc9bf and 55533b1,
parts in doc/datasheet.rst section 8). An ngspice worker holds about 84 MB
(a21boi_1 tables, 990 runs on 2 workers; before the plots of each run were
freed it grew to 647 MB).

The main job was not timed as a whole on this machine since the flip-flop was
added. `make bench` holds the coefficients of the eight device tables in one
array of 3.41 GB, and its process peaked at 3.7 GB of resident memory
(reports/solver.rst section 3), the largest of any step. Table 2 gives its longest parts from named runs of 2026-12-20, each on
a shared machine.

| Part | Workers | Time |
|---|---|---|
| tables of dfrtp_1 (`python3 -m egret.characterise tables`) | 3 | 1,884 s |
| tables of dfrtp_1_b36 and of dfrtp_1_b35, run side by side | 2 each | 2,802 s and 2,857 s |
| dense constraint check of one flip-flop file (`make constraints` runs three) | 2 | 1,364 s |
| cell-centre check of the five cells (`make centres`) | 3 | 1,519 s |
| invariants on every entry of four bins (`make invariants`, 2026-12-19) | 8 | 984 s |
| grid refinement of a21boi_1 against its two bins (`make grids` runs every cell) | 8 | 983 s |
| ageing-shift check at every interval centre of the two a21boi_1 bins (`make delta` runs every bin) | 4 | 1,847 s |
| device tables of the 8 geometries (`python3 -m egret.devices sample`, 2026-12-21) | 2 | 122 s |
| table checks of the 8 geometries (`python3 -m egret.devices.table_check`, 2026-12-21) | 2 | 315 s |
| table DC operating point of the five cells, both views and one bin each (`python3 -m egret.devices.operating`, 2026-12-21) | 2 | 521 s |

## 6 Tools

Table 3 lists the tools, which must be on PATH.

| Tool | Used for |
|---|---|
| Magic 8.3 | extraction of the kit layouts (C and RC views) |
| ngspice | characterisation, one single-threaded process per worker |
| OpenSTA (`sta`) | reading the written Liberty, timing the mapped design |
| Yosys | reading the written Liberty, mapping and the equivalence proof |
| signoff | the project's sign-off |
| Python 3.11 | numpy, liberty-parser and pytest, installed by make |
| GNU make, patch | the flow, and signoff's planted faults |

The kit is read where it lies, under `$PDK_ROOT/sky130A` (sky130_fd_sc_hd and
libs.tech/combined). A missing tool or kit file stops the step that needs it,
naming it.

## 7 Sign-off

`signoff` is the project's sign-off command. `signoff run signoff/fresh.toml`
judges the committed fresh Liberty against fresh ngspice runs on the same
extracted netlists, against the kit's own tables, and against a copy rebuilt in
CI. `signoff run signoff/aged.toml` does the same for the aged bins on their
aged netlists, without the kit comparison. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on signoff/pending, the one list of what is not met or not
built yet.

## 8 Python packages

requirements.txt pins the packages that the main job imports (numpy and
liberty-parser), and requirements-test.txt adds pytest. pyproject.toml reads
its dependencies from these two files, which are the one list of pins. The
plan also names scipy, scikit-learn, pandas and matplotlib, all served by
PyPI, for steps that are not built yet.
