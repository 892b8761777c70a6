# surebridge

surebridge is a Python library of SKY130 analog layout primitives drawn with
klayout.db: fet finger arrays, guard rings, common-centroid pairs,
interdigitated mirrors, a transmission-gate chopper, res_xhigh_po strings and
MIM capacitor arrays. Each cell comes with a SPICE subcircuit and an xschem
symbol generated from the same source. The primitives are proved by blocks
built only from them: a two-stage Miller OTA, a difference amplifier, and a
duty-cycled chopper instrumentation amplifier for resistive bridges.

## Set-up

Two commands do all the set-up, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | creates the Python environment, builds every cell's GDS, SPICE netlist and symbol into `build/`, runs the project's own layout checks, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | creates the Python environment and runs the tests |

Other targets: `make views` builds the views alone, `make checks` runs the
project's own guard-ring and symmetry checks on the built layouts,
`make crossings` runs every bench at the specification's corner crossings
that CI leaves out, and `make update-symbols` renews the committed symbols.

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
reason; those rows are printed by every run and by CI.

## Layout

| path | content |
| --- | --- |
| `surebridge/tech.py` | sky130 layers and the drawing rules under the kit's rule names |
| `surebridge/primitives/` | the generators |
| `surebridge/views/` | SPICE and xschem symbol writers |
| `cells.toml` | every signed-off cell with its generator and parameters |
| `xschem/` | generated symbols, committed; `make update-symbols` renews them |
| `signoff/` | sign-off configurations, the locked limits, `pending` |
| `benches/` | ngspice benches of the specification's rows |
| `surebridge/checks/` | the guard-ring and symmetry checks |
| `surebridge/measure/` | figures computed from simulation output |
| `doc/` | user guide (`doc/index.rst`), the library's datasheet and the design review |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted-fault patches |

`.ci/run` installs what it uses, runs `make test`, builds every view from
source, runs `make checks` and `signoff run` on each configuration, and prints
`signoff/pending`.
