# surebridge

surebridge is a Python library of SKY130 analog layout primitives drawn with
klayout.db: fet finger arrays, guard rings, common-centroid pairs,
interdigitated mirrors, a transmission-gate chopper, res_xhigh_po strings and
MIM capacitor arrays. Each cell comes with a SPICE subcircuit and an xschem
symbol generated from the same source. Three blocks built only from these
primitives prove them: a two-stage Miller OTA, a difference amplifier, and a
duty-cycled chopper instrumentation amplifier for resistive bridges. The OTA
is sized, laid out from the primitive cells and meets its specification on
the extracted layout; the difference amplifier and the ccia are not built
yet.

## Set-up

Two commands do all the set-up, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | creates the Python environment, builds every cell's GDS, SPICE netlist and symbol into `build/`, runs the project's own layout checks, and runs `signoff run` on each configuration named in `CONFIGS` (`primitives` and `ota` unless you set it) |
| `make test` | creates the Python environment and runs the tests |

Other targets do one part of the work. `make views` builds the views alone.
`make checks` runs the project's own guard-ring, symmetry and pin checks on
the built layouts, and `make checks-rings`, `make checks-symmetry` and
`make checks-pins` each run one of them. `make crossings` runs every bench at
the specification's corner crossings that CI leaves out. `make doc-limits`
writes the datasheet's limit tables from the generators' own tables,
`make update-symbols` renews the committed symbols and `make update-schematics`
the OTA's committed schematic. `make tables` sweeps the gm/ID tables,
`make design` writes the OTA's design point and `make sizing` prints its
predicted figures at every corner. Outside CI, `make rc-extraction` signs off
the rows with the pairs and mirrors extracted with wire resistance,
`make study-plots` runs the primitives' study benches and draws the
datasheet's plots, `make ota-study` runs the OTA's input-range, CMRR and
offset studies, and `make ota-plots` runs the OTA's ac bench and its
load-capacitance study at the three CI corners and draws the OTA's plots,
among them the loop gain, phase and 10 mV step of a unity-gain follower and
its phase margin against the load.

The Python environment is a venv under `$HOME/.cache/surebridge-venv` (set
`VENV` to move it) holding numpy, scipy, klayout, jinja2 and pytest from PyPI.
The package itself runs from this tree.

## Tools the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the specification's rows, rebuilt views and planted faults |
| Magic, Netgen, KLayout, ngspice, xschem | called by `signoff` and by the benches |
| the sky130A PDK under `$PDK_ROOT` | the only process used |
| `/usr/bin/python3` with venv, make, patch | the build |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending` with its
reason. Those rows are printed by every run and by CI.

## Layout

| path | content |
| --- | --- |
| `surebridge/tech.py` | sky130 layers and the drawing rules under the kit's rule names |
| `surebridge/draw.py` | drawing on klayout.db on the 5 nm grid (shapes, labels, rows of contacts and vias) and the GDS writer, which splits polygons of more than 4000 points |
| `surebridge/primitives/` | the generators, one module a family (`mos.py`, `guard.py`, `pair.py`, `mirror.py`, `chopper.py`, `rstring.py`, `mim.py`) |
| `surebridge/primitives/base.py` | the cell and device records that a generator returns, its parameter checks and the entries of its limit table |
| `surebridge/primitives/row.py` | one diffusion row of gate fingers with its bars, straps and tap bands |
| `surebridge/primitives/taps.py` | the reach of the tap bands over a row's diffusion under LU.2 and LU.3, measured on the drawn cell |
| `surebridge/primitives/pins.py` | port pins run out on met2 to the cell's left or right edge |
| `surebridge/cells.py` | reads `cells.toml` and runs each entry's generator |
| `surebridge/build.py` | writes the GDS, SPICE netlist and symbol of every listed cell into `build/` |
| `surebridge/models.py` | the deck lines that load the kit's combined model set at a corner, as signoff writes them, and the three CI corners |
| `surebridge/views/` | the SPICE subcircuit and xschem symbol writers (`spice.py`, `xschem.py`, with jinja2 templates), the xschem schematic writer of the blocks (`schematic.py`) and the writer of the datasheet's limit tables (`limits.py`) |
| `surebridge/checks/` | the guard-ring, symmetry and pin checks (`rings.py`, `symmetry.py`, `pins.py`), the GDS and netlist reading that they share (`layout.py`) and a block's routed nets read back from its GDS (`routing.py`) |
| `surebridge/views/plot.py` | line charts as small SVG files, for the datasheet |
| `surebridge/measure/` | figures computed from simulation output (whole-period means in `periods.py`, the OTA benches' figures in `ota.py`, which runs on the system Python as a bench's post script, and in `extracted.py` the follower study on the extracted OTA, whose input pairs' fingers it finds by their nets) |
| `surebridge/sizing/` | device mismatch read from the kit's own model files (`mismatch.py`), the gm/ID tables and their lookup (`gmid.py`, tables in `tables/`) and the OTA's sizing (`ota.py`) |
| `surebridge/blocks/` | the blocks' netlists, schematics and layouts from primitive cells (`ota.py`), and the placement of cells in rows, with guard rings around stacks of them and the channel routing between them (`route.py`) |
| `design/` | the OTA's design point, written by the sizing code |
| `cells.toml` | every signed-off cell with its generator and parameters |
| `xschem/` | generated symbols, committed and renewed by `make update-symbols`; the OTA's generated schematic `sb_ota.sch`, renewed by `make update-schematics`; and the `xschemrc` that finds them |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/` | ngspice benches of the specification's rows and of the project's own, the fet bench's generator (`fet_deck.py`), under `benches/study/` the chopper's duty-cycle and the mirrors' output-voltage studies with the plot script, and under `benches/ota/` the OTA's benches, whose ac bench reads the loop of a unity-gain follower, with its studies in `benches/ota/study/`, the follower's loop against the load capacitance among them |
| `doc/` | user guide (`doc/index.rst`): the library's datasheet with its limit tables and plots (`doc/figures/`), the OTA's design and schematic results, the description of the planned ccia and the design review |
| `tests/` | pytest cases, with their own inputs in `tests/cases/`, deck headers taken from signoff in `tests/fixtures/` and planted-fault patches in `tests/faults/` |

`.ci/run` installs what it uses, runs `make test`, builds every view from
source, runs `make checks` and `signoff run` on each configuration, and prints
`signoff/pending`.
