# sukprim

sukprim draws the analog primitives of IHP SG13G2 (guard rings, common-centroid mirrors with dummies, cross-coupled pairs, unit cap_cmim arrays, npn arrays and matched rppd resistor arrays) as klayout.db generators on the kit's own SG13_dev PCells. Each generator takes sizes with units, refuses what it can't draw with a `ValueError` that names the parameter, and labels its ports on metal. The library is to be proved on a switched-capacitor current reference (scref) for the 1.2 V domain. Its bandgap is built, drawn and signed off; the rest of the block (V-I converter, SC resistors, switch drivers, filter and output mirror) is built on its schematic and held there by its iref bench, and its layout is not drawn yet.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3.11 or later with its `venv` module, make, and the sign-off command `signoff`. KLayout's Python module comes from PyPI with the project. The project can't be signed off without `signoff`, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open list in `signoff/pending`.

From a fresh clone, make a virtual environment inside the project as `.ci/run` does, and put it first on the path:

    python3 -m venv build/venv
    build/venv/bin/python -m pip install -e ".[test]"
    export PATH="$PWD/build/venv/bin:$PATH"

The install brings `klayout`, `pytest` and `psutil`; the kit's PCell library imports `psutil` to name the process it runs in, and prints "psutil not found" at every load without it.

Run the tests, then build every layout and sign off the three configurations (the primitives, the bandgap and scref):

    make test
    make signoff

`.ci/run` does all of this in a fresh virtual environment, runs `make check` (the project's own layout checks), and prints `signoff/pending` and the listed test misses in `tests/misses.txt` at the end.

What to expect today, from `.ci/run` on a fresh clone of commit 39e02ca, run with an empty HOME and held to two cores with taskset:

| Step | Time | Last line |
|---|---|---|
| `make test` | 7.6 min | pytest: 1170 passed and 2 xfailed, the listed misses in `tests/misses.txt` |
| `make layout` and `make check` | about 3 min | every own layout check ends in PASS |
| `signoff run`, prims | 15 min | `SIGNOFF PASS prims`, 29 cells in drc, lvs and pex, 6 of 6 rows, 5 of 5 planted faults caught |
| `signoff run`, bandgap | 10 min | `SIGNOFF PASS bandgap`; its two stretch rows (sigma_typ and area) are printed as missed and gate nothing |
| `signoff run`, scref | 27 min | `SIGNOFF OPEN scref`: every row held on the schematic by the iref bench passes there, and both goals pass; the rows stand open on their extracted items, and the rows of the benches still to come stand open whole |

The run took 59.6 min in all (rc 0), against the 45 min that CI is planned for on two cores and the hour that it must end within. Part of it ran beside other simulations on the same machine, so a quiet machine may be a little faster, but the margin is gone. scref's iref bench takes 27 min of it (5 corners and 30 mismatch samples of a transient of the whole block, whose bandgap is most of the cost), against 15 min that the architecture's compute table gives all of scref's benches, and its tempco, line, startup and fsweep benches are still to come, so the next scref issue has to cut the bench time before it adds them (scref notes, section Compute). The bandgap's sign-off fell from 25 to 29 min to 10 min, because its bench skips the temperature and supply sweeps in a mismatch sample, where its sigma rows read VBG alone. Earlier runs on the same machine took 43.4 to 50.8 min at commits e8e8992 to e269655, before scref's benches. `make signoff` exits 0 when every configuration ends PASS or OPEN.

## Layout of the project

| Folder | Contents |
|---|---|
| `src/sukprim/` | kit access (`pdk`), shapes and vias (`draw`), one module per primitive, rows of single devices (`row`), the block wiring (`route`), the bandgap block (`bandgap`), the test cells, the command line (`python -m sukprim build`) and the own layout checks (`checks/`) |
| `cells/` | schematics of the test cells, the bandgap and scref, SPICE, written apart from the layout code; `cap_array.py`, `npn_array.py`, `res_array.py`, `bandgap.py` and `scref.py` type out the long ones |
| `benches/` | ngspice testbenches, fed from `{vdd}`, printing `name = value` (`npnarray.py` types out the npn bench); `clock.inc` is the XSPICE two-phase clock of every scref bench; `study/` for the studies reported in `doc/` |
| `signoff/` | `prims.toml`, `bandgap.toml` and `scref.toml`, the limits they include, and the open list `pending` |
| `tests/` | pytest; `cases/` for inputs that the project writes, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `doc/` | design notes and the design review table, reStructuredText |

## Make targets

| Target | What it does |
|---|---|
| `make layout` | draws every test cell and the bandgap block into `build/gds/` |
| `make test` | runs pytest |
| `make signoff` | draws the layouts and runs `signoff run` on the three configurations |
| `make check` | the own layout checks (guard ring, LU.b, wide-metal spacing, common centroid, row-end dummies) on the built layouts |
| `make check-guard-ring`, `make check-centroid`, `make check-dummies` | one of those checks alone, as the planted faults run them |

## Python

```python
from sukprim import pdk, mirror

layout = pdk.new_layout()
cell = layout.create_cell("mirror_cc_n4")
mirror.mirror_cc(cell, "nmos", w_um=2.0, l_um=1.0, fingers=2, ratio=1, units=4, rows=1)
layout.write("mirror_cc_n4.gds")
```

The generators run from plain `python3` with the `klayout` package from PyPI and under `klayout -zz` alike. An unset `PDK_ROOT` or a kit without the SG13_dev PCell library stops with a message that names what is missing.
