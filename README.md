# compsize

compsize sizes the clocked comparators inside SAR ADCs. It reads a target, derives device sizes from design equations written as Tcl procedures, writes the sized cell as an xschem schematic and symbol, writes ngspice benches, runs them, and reports the predicted figures against the simulated ones. A Magic generator draws the sized cell for layout. The first cell is strongarm_sky130, a StrongARM latch with output inverters on SKY130, whose CLK pin drives the tail and the reset switches directly.

## 1. Getting started

A designer on a fresh machine runs two commands from the project's root.

| Command | What it does |
| --- | --- |
| `make` | Sizes the default target `targets/strongarm_sky130.tcl`, writes the schematic, symbol and benches, saves them into `design/` and `benches/`, simulates the benches on the schematic at every corner and prints a table of predicted against simulated figures. |
| `make test` | Runs every test suite. The last line reads `N passed, N failed`. |

Other targets are `make views` (every generated view, into `build/` only, as CI builds them), `make save` (those views copied into `design/` and `benches/`), `make layout` (the GDS in `build/layout/`), `make check-layout` (the project's layout check of every built layout), `make wiring` and `make signoff`. `make wiring` runs `tclsh bin/compsize wiring strongarm_sky130` on the layout's extraction, prints the wiring of each net against its budget and writes `design/strongarm_sky130/wiring.tcl`, which the size step reads as the wiring allowance of the drawn cell. It runs outside CI, after a layout build. The size step also reads `design/strongarm_sky130/corrections.tcl`, the ratios of simulated to predicted figures from a named sign-off run, so that it stays a function of committed files. The design and its figures are in the note Direct clock and wiring budget of strongarm_sky130 in `doc/`. After a sign-off run, `tclsh bin/compsize costs build/signoff/strongarm_sky130` prints the ngspice starts and seconds of each bench and corner.

The noise bench is a command that `signoff` runs at each corner, `tclsh bin/compsize noise-bench build/benches/strongarm_sky130/noise.tcl`. It gives every MOSFET of the netlist it is handed a trnoise-driven channel-noise source, calibrated at three static cases with `.noise` and `.op`, and fits the input-referred sigma to 576 noisy decisions. On the schematic it runs through `signoff sim signoff/strongarm_sky130.toml noise --corner tt --schematic`. `tclsh bin/compsize noise-checks SETTINGS NETLIST CORNER INTERVAL FOLDER` runs the three static checks of the sources at one trnoise sample interval. The method and its figures are in `doc/transient_noise.rst`.

## 2. Tools

The project needs Tcl 8.6 with tcllib, ngspice, xschem, Magic, netgen, KLayout with its Python module (taken from `$PYTHON_EXE`, or `python3` where that is unset) and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of the machine, which judges the built layout after extraction against the specification in `signoff/strongarm_sky130.limits.toml`. The project writes no check of its own for what `signoff` judges. Its own layout check, `checks/layout_check.py`, confirms what `signoff` does not judge: the common centroid of the input pair, the closed and tied guard rings and the balance of the two halves. It is described in the note Layout check of strongarm_sky130 in `doc/`. A cell is signed off only when the last line of `signoff run signoff/strongarm_sky130.toml` is SIGNOFF PASS. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of open items, which CI prints.

## 3. Layout of the repository

The folders follow the data flow from target to signed-off cell.

| Path | Contents |
| --- | --- |
| `bin/compsize` | Entry point of the tool |
| `lib/compsize/` | The Tcl package, one file per step |
| `intent/` | Topologies with their sizing equations |
| `kits/sky130/` | Device names, model sections, corners and grid of the kit |
| `targets/` | One target per cell |
| `design/CELL/` | Generated sizes, schematic, symbol and extracted wiring, and the corrections |
| `benches/CELL/` | Generated ngspice benches |
| `layout/sky130/` | Magic layout generators |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `checks/` | The layout check and its Magic extraction script |
| `tests/` | Test suites, `cases/`, `fixtures/`, `faults/` (patches that plant deliberate test bugs) and `misses` |
| `doc/` | Design review and notes |

Generated files carry their generator and the command that remakes them in their first line. GDS, waveforms and extraction results stay in `build/` and are never committed.
