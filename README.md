# Fuma

Fuma is a standard-cell library for IHP SG13G2 built for triple-modular-redundant logic, and the Python layout synthesiser that draws it. Each cell is written as an Hdl21 netlist, ordered into a stick diagram and drawn with klayout.db from a rule table whose values are those of the kit's DRC deck. The cells sit on a 12-track row of 5.04 um with a guard ring around each device half.

## Set-up

```
make
make test
```

`make` makes the two venvs under `.venv/` (Hdl21 and ihp-hdl21 from `python3.11`, and klayout with pytest and pytest-xdist) and builds the library under `build/`: schematics, GDS, LEF, the extracted netlists, Liberty at three corners and Verilog. `make test` runs the unit tests on `WORKERS` processes, synthesises, places and routes the TMR adder block and checks its netlists (`make block`), runs `signoff run signoff/fuma.toml` on the whole library, and then holds the Liberty tables to the sign-off re-simulation of that run (`make agreement`). After a change to a generator, `make views` copies the fresh views over the committed ones in `spice/`, `lef/`, `lib/` and `verilog/`.

`make sizing` reruns the sizing loop, which draws, extracts and simulates candidate widths of MAJ3_X1 and FA_X1 and writes the least-PDP choice to `fuma/circuits/sized.toml` and its record to `doc/sizing.rst`. CI does not run it; `make sizing-check` reruns it into `build/sizing/` and fails unless it makes the committed choice. After it, `make views` rebuilds the sized cells MAJ3P_X1 and FAP_X1. `make dense` routes the dense block of 400 row cells at 90 % utilisation and reports its detailed-routing passes, with violations and Recheck markers apart, and the first-pass markers by source and by cell and pin into `build/dense/report.txt`; CI does not run it either.

These measurements run outside CI as well. `make reference` characterises INV_X1, MAJ3_X1 and FA_X1 at every corner with tight settings, with the CI settings and with the earlier step limit, and writes the accuracy tables of the reference manual into `build/reference/`. `make kit` characterises the kit's comparison cells, which only the comparison documents read. `make compare` takes the TMR adder and a single adder onto the kit's cells through ORFS, with the platform's defaults and with the Fuma block's flow switches. `make kit-tables` compares the kit cells' tables from the project's characteriser with the kit's published Liberty. `make load-range` runs the sized cells' benches with added output loads.

## Tools

The project needs the kit under `$PDK_ROOT/ihp-sg13g2`, `python3.11`, KLayout, Magic, Netgen, ngspice, Icarus Verilog, GNU make and patch, and the sign-off command `signoff`. `signoff` judges the library. The last line of its run is the verdict, and only a last line of `SIGNOFF PASS` is signed off. A line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout

| Path | Contents |
|---|---|
| `fuma/rules.py` | rule table, each value with the deck's rule name and the deck file that defines it |
| `fuma/layers.py` | GDS layers of the kit's layer map |
| `fuma/template.py` | row template computed from the rule table |
| `fuma/circuits/` | Hdl21 cell generators, and `sized.toml`, the widths of the sized cells |
| `fuma/sizing.py`, `fuma/loadrange.py` | the sizing loop, and the sized cells' benches over added loads |
| `fuma/stick.py`, `fuma/route.py`, `fuma/place.py`, `fuma/draw.py` | ordering, in-cell routing, placement of the columns, drawing |
| `fuma/views/` | LEF and Verilog writers |
| `fuma/characterise/` | ngspice characterisation, the Liberty writer, the comparison of two Liberty files table by table, and the tables against the sign-off re-simulation |
| `spice/`, `lef/`, `lib/`, `verilog/` | committed views, each written by the command named in its first line |
| `benches/` | the filler leakage bench and the energy benches against the kit's cells |
| `block/` | the TMR adder's RTL, its techmap and ORFS configuration, the kit comparison runs and the dense block |
| `fuma/block.py` | checks of the block's netlists: mapping, abc, the flow's changes, votes and equivalence with the RTL |
| `fuma/dense.py`, `fuma/droute.py` | the seeded netlist of the dense block, and the report of its detailed routing |
| `signoff/` | `fuma.toml`, the locked `fuma.limits.toml`, and `pending` |
| `tests/` | unit tests, `cases/` (inputs written here), `faults/` (deliberate test bugs as patches) |
| `doc/` | reference manual, design review table and cell report |
