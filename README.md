# lupeck

lupeck is a SiGe ECL cell kit for IHP SG13G2. Its cells are meant for the timing front-ends of clocking blocks (dividers, phase detectors, DCOs and TDCs), read out through sg13g2_stdcell logic. The central gate is the active-pull-down ECL gate of the Electronics Letter "New ECL gate in BiFET process" (Oklobdzija, 1993), re-sized for the kit's npn13G2. Every layout is generated from a symbolic cell by lupgen, our C++ generator, with the kit's PCells for the devices. lupgen routes a cell's light nets itself, on the template's Metal1 and Metal2 tracks, and counts where the block router can reach each signal pin.

## Build and test

On a fresh machine two commands do all of the set-up and the whole check:

    make          # builds lupgen, then every cell's GDS and LEF under build/
    make check    # lupgen's unit tests, the tap policy of every drawn cell, our own tests, then signoff

Both need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, with klayout, ngspice, magic, netgen and signoff on the PATH. lupgen needs CMake, g++ and Boost (Polygon, Graph, JSON, Program_options, Test) from Debian's packages; `.ci/run` installs them. Every package that the plan names is served here, so nothing stands in for one. Our own tests use Python's unittest and need a Python with the klayout module (`PYTHON_EXE`, or `python3`). `make views` copies the LEF views that were just built into `lef/`, where they are committed. `make bench` times lupgen and its router against the KLayout device step for every cell and for the 20-net router case lup_route20, which `make cases` builds from `tests/cases/lupgen/route20.sym`.

| folder | contents |
|---|---|
| `lupgen/` | the generator (C++17, CMake, Boost), with its Boost.Test unit tests |
| `klayout/` | the script that draws the kit's PCells and writes their terminal shapes, `pin_access.py`, the second count of pin access from the GDS, and `tap_policy.py`, which holds every substrate tie and ring of a written GDS to the tap policy |
| `cells/` | `template.sym` and, per cell, `NAME/NAME.sym` (layout) and `NAME/NAME.spice` (schematic); a cell without a `.sym` is not drawn yet |
| `benches/` | ngspice decks for the specification rows, `pin_access.py`, the bench that reads lupgen's pin-access reports, `current_density.py`, which holds a cell's straps, cuts and contacts to the current that its bench measures, and `bias_ideal.inc`, the bias stand-in until lup_bias_vcs exists |
| `lef/` | committed LEF views, made by lupgen |
| `signoff/` | the configuration, the locked specification and the pending list |
| `study/` | short simulations and counts behind the plan's numbers; `study/apd/` holds the APD study's candidates and the scripts that make its tables, `study/row/` the row bench, the row study's candidates and the area count |
| `tests/` | our own tests; their inputs in `tests/cases/`, and in `tests/faults/` the planted bugs that signoff applies to a copy |
| `doc/` | the template, the symbolic format, pin access, current density, the layout of lup_ecl_buf_x1, the design review, the APD study and the row study |

## Sign-off

`signoff` is a tool that this project needs and does not ship. It judges what the project has built: the kit's DRC and LVS on every cell, abutment, extraction, the LEF views, originality against the kit's cells, and the specification rows on extracted netlists at every corner. Its last line is the verdict:

- `SIGNOFF PASS`: every check passed. Only this is signed off.
- `SIGNOFF OPEN`: every item that failed is listed in `signoff/pending`, with its reason.
- `SIGNOFF FAIL` or `SIGNOFF ERROR`: something failed that is not listed, or the configuration could not be read. CI fails.

lup_apd_buf_x1 is listed with no layout yet, so signoff holds its schematic to every row (items `ROW/schematic`) and keeps the rows themselves open until the cell is drawn. The rows of lup_ecl_buf_x1 run on the netlist that signoff extracts from its layout.

`signoff/pending` is the one list of what is not done yet: unmet figures, cells, rows and faults of the plan that are not built, and our own failing cases (rows starting with `miss:`). No release is cut while it holds a row.
