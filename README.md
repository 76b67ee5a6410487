# flux-octet

flux-octet sizes, draws and characterises a zigzag 8T (Z8T) SRAM cell, its differential read and write-back sense amplifier (DRWB-SA) and a 16-row column on SKY130 (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only). Sizes come from hand equations refined against ngspice, netlists and testbenches are rendered from Jinja2 templates, and the layouts of the cell and the sense amplifier slice are drawn by generated Magic Tcl. The column's own layout and the 16x16 array follow in later releases; what is not built or not met yet is listed in `signoff/pending`.

## Setting up and running

Two commands set up a fresh machine of the project's kind and run everything. The first runs the main job (install, build every netlist, testbench and layout, then sign off). The second passes the tests (install, pytest, the same build and a whole sign-off run, then the pending list).

```
make all
make test
```

`.ci/run` installs the system packages it needs and runs `make test`.

Other targets: `make size` writes `design/sizes.toml` and the sizing report. `make corners`, `make mc` and `make crossings` run the own corner, Monte Carlo and crossing studies of the cell, the sense amplifier slice and the column (outside CI) and write their reports under `doc/reports/`. `make mc SAMPLES=1000` takes seeds 1 to 1000 for the cell instead of the default 40; the slice's offset always runs seeds 1 to 1000 (`SA_SAMPLES`). `make plots` draws the cell's figures into `doc/figures/`, and `make hand` compares the hand equations with the schematic testbenches over the full grid.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, pandas, jinja2, spicelib, matplotlib, pytest | the package and its tests (`make setup` installs them); matplotlib was added for the figures of `make plots` |
| ngspice | every simulation, one thread per run |
| Magic | drawing the layout from the generated Tcl |
| `signoff` | the project's sign-off: KLayout and Magic DRC, Magic and netgen LVS, extraction, the specification rows on the extracted netlists, and the deliberate faults |
| sky130A under `$PDK_ROOT` | models, Magic technology, DRC decks |

`signoff run signoff/z8t.toml` is the sign-off. Its last line is its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list in `signoff/pending`, which `make test` prints.

## Layout of the repository

| path | contents |
|---|---|
| `flux_octet/` | the package: kit and specification readers, device tables, hand models, sizing, netlist and testbench templates, the ngspice runner, the layout generator |
| `design/sizes.toml` | device sizes, written by `make size` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files from elsewhere, `tests/faults/` the deliberate fault patches |
| `doc/` | the reference manual |
