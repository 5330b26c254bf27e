# Towl

Towl sizes, netlists and draws the readout column of a single-photon timing imager on SKY130 (sky130A). The column is a latchless delay line in which every stage holds a gated SPAD front end and a current-starved line element, so the times of arrival of a whole column leave at its bottom in reverse order. Towl is a Rust program. It writes the SPICE netlists that serve as LVS references, draws every leaf cell with gds21 and proves the cells with ngspice 45, Magic, Netgen and KLayout through `signoff`.

The design is described in `doc/architecture.rst`, the line element's figures in `doc/line.rst`, the stage's in `doc/stage.rst`, the bias cell's in `doc/bias.rst`, the sizing engine and its kit figures in `doc/sizing.rst`, the transient-noise method and the jitter figures in `doc/noise.rst`, the front end's layout and its extracted figures in `doc/frontend.rst`, the guard-ring check in `doc/guard_rings.rst`, the design review in `doc/design_review.rst` and the CI time estimate in `doc/budget.rst`.

## Set-up and use

On a fresh machine, two commands do all of the set-up:

    make          # builds towl and writes every netlist and layout of the default configuration into build/
    make test     # cargo test, pytest, the guard-ring check, signoff run signoff/towl.toml, then signoff/pending

`.ci/run` installs what the build needs and calls both. After a signoff run, `make budget RUN=NAME` writes the simulation budget of its build folder (the ngspice time of every bench and fault) to `doc/budget_table.rst`, which `doc/architecture.rst` includes under Budgets. `towl_delay_unit`, `towl_line`, `towl_frontend` and `towl_stage` are drawn, together with four small test cells of the thick-oxide and resistor generators (`towl_test_hvn`, `towl_test_hvp`, `towl_test_rpd`, `towl_test_rq`) and two abutted stages (`towl_test_stage2`). `towl_bias` is a netlist so far, sized by the sizing engine, so the stage rows whose benches hold it run on the extracted stage with the schematic bias cell. The layout of the bias cell and the tiled columns of 4, 8 and 16 stages follow, and `make` will build the default 8-stage column once it is tiled.

| Command | Result |
|---|---|
| `towl build [--config FILE] [--out DIR] [--netlists] [CELL ...]` | netlists in DIR/netlist, GDS in DIR/gds and bench includes in DIR/bench |
| `towl netlist [--config FILE] CELL` | a cell's SPICE netlist on standard output |
| `towl cells [--drawn]` | the cells that towl netlists, or those that it draws |
| `towl toa --local-ps X --bias-ps Y --inj-ps Z [--stages 4,8,16] [--config FILE]` | worst time-of-arrival σ of each column length, by the column's law and the streak camera paper's (`doc/sizing.rst`) |

Sizes, taps and the bench bias come from `config/default.toml`. The kit figures of the sizing engine are kept in `config/kit.toml`, which `tb/kit/characterise.sh` writes from ngspice (its device part takes seconds, `tb/kit/characterise.sh line` reruns the extracted line at the five corners and at tt at -40 and 125 C in about 6 minutes). Bad input (an unknown cell, an odd or falling tap list, a tap beyond the chain, a kit other than sky130) stops towl with a one-line error before any file is written.

`make estimate RUN=NAME TIMES="FOLDER ..."` writes the wall time of a whole run of the lock from timed `signoff sim` folders to `doc/estimate_table.rst`, which `doc/budget.rst` includes. `make bench-time` times one run of each stage and front-end bench at tt, and `make column-time` one pulse through eight stages.

## Tools the project needs

| Tool | Version | Use |
|---|---|---|
| Rust (cargo) | 1.95 | towl, with gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2 from crates.io |
| ngspice | 45 | benches, with the sky130A combined models |
| Magic, Netgen, KLayout | 8.3, 1.5, 0.30 | extraction, LVS and DRC, called by `signoff` |
| signoff | as installed | the project's sign-off |
| Python | 3.11 | bench post-processing (numpy, scipy) and its tests (pytest), installed into build/venv, which also sees the machine's KLayout module for `checks/` |

`signoff run signoff/towl.toml` judges the project against the locked limits in `signoff/towl.limits.toml`. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell, view, study and fault of the specification that is not built or not met yet.
