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

## Commands

On a fresh machine, from the repository root:

    make         # main job: extraction, the fresh library and the aged bins built so far
    make test    # tests and the CI flow (what .ci/run calls)

`make` rewrites the committed samples under lib/ (Liberty and the tables they
were written from), reports/aged.rst and reports/sampling.rst, and runs the
dense constraint check on the committed flip-flop files. `make grids` refines
the delay grids against ngspice and rewrites lib/tt/grids.json; it is run once
per cell, and the grids are then frozen. `EGRET_JOBS` sets the number of ngspice workers (default: one per core).

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | extraction of the kit layouts (C and RC views) |
| ngspice | characterisation, one single-threaded process per worker |
| OpenSTA (`sta`) | reading the written Liberty, timing the mapped design |
| Yosys | reading the written Liberty, mapping and the equivalence proof |
| signoff | the project's sign-off |
| Python 3.11 | numpy, liberty-parser and pytest, installed by .ci/run |
| GNU make, patch | the flow, and signoff's planted faults |

The kit is read where it lies, under `$PDK_ROOT/sky130A` (sky130_fd_sc_hd and
libs.tech/combined). A missing tool or kit file stops the step that needs it,
naming it.

## Sign-off

`signoff` is the project's sign-off command. `signoff run signoff/fresh.toml`
judges the committed fresh Liberty against fresh ngspice runs on the same
extracted netlists, against the kit's own tables, and against a copy rebuilt in
CI. `signoff run signoff/aged.toml` does the same for the aged bins on their
aged netlists, without the kit comparison. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on signoff/pending, the one list of what is not met or not
built yet.

## Python packages

The plan names numpy, scipy, scikit-learn, pandas, matplotlib and liberty-parser.
All are served by PyPI. The steps built so far import only numpy and
liberty-parser, so .ci/run installs those and pytest.
