# Pin access

The block router reaches a signal pin with a Via2 placed where a Metal2 track crosses a Metal3 track inside the pin. We call such a crossing an access point when the via and its two landing pads fit there without breaking a spacing rule against what the cell already draws. Every signal pin must have at least two access points.

The count is made twice, from independent code. lupgen counts while it builds a cell and writes `build/access/CELL.txt` (option `--access`). `klayout/pin_access.py` counts again from the written GDS with KLayout's Region API and writes a report in the same format. Our tests require the two reports to agree for every built cell, and the signoff row `pin_access` is taken from lupgen's reports.

## Rule values

Rule values are read from the kit's DRC rule JSON (object `drc_rules`). `Mn_c1` is missing there and is taken from the PyCell JSON (object `techParams`), as lupgen does for its via pads. A missing key is an error. The track grids are those of the template's `tracks` statements, Metal2 vertical at x = 0.24 + 0.48 n and Metal3 horizontal at y = 0.21 + 0.42 m.

| key | value | use |
|---|---|---|
| `Vn_a` | 0.19 um | Via2 cut, square |
| `Vn_b` | 0.22 um | Via2 space |
| `Vn_c` | 0.005 um | Metal2 enclosure of the cut across the track (x) |
| `Vn_c1` | 0.05 um | Metal2 enclosure of the cut along the track (y) |
| `Mn_c` | 0.005 um | Metal3 enclosure of the cut across the track (y) |
| `Mn_c1` | 0.05 um | Metal3 enclosure of the cut along the track (x) |
| `Mn_b` | 0.21 um | Metal2 and Metal3 space |
| `Mn_e` | 0.24 um | space to metal wider than `Mn_e_w` |
| `Mn_e_w` | 0.39 um | width above which `Mn_e` applies |

This gives the two pads below.

| pad | width (x) | height (y) |
|---|---|---|
| Metal2 | cut + 2 `Vn_c` = 0.20 um | cut + 2 `Vn_c1` = 0.29 um |
| Metal3 | cut + 2 `Mn_c1` = 0.29 um | cut + 2 `Mn_c` = 0.20 um |

## Pins

- Every rectangle on Metal2.pin (10/2) among the cell's own top-level shapes is a signal pin. Its net is the Metal2.text (10/25) label inside it. A pin with no label, or with two different labels, is an error.
- The template straps lie on Metal1 and Metal3, so every Metal2 pin is a signal pin, whatever its net.
- A pin of any other net drawn on another metal layer is a signal pin as well. It is reported with no access points, which makes it a miss.

## Access points

The candidates of a pin are the track crossings (x, y) where the Via2 cut centred on (x, y) lies inside the pin. Its edges may coincide with the pin's. A candidate is an access point when all of the following hold.

1. No Via2 cut of the cell overlaps the candidate cut or comes closer than `Vn_b` to it.
2. The Metal2 pad keeps clear of foreign Metal2. The pin's own Metal2 is every merged Metal2 polygon (drawing purpose, with the device shapes flattened in) that overlaps or touches the pin, and every other polygon is foreign. The pad must not overlap foreign Metal2, must stay `Mn_b` from it, and must stay `Mn_e` from the parts of it wider than `Mn_e_w`.
3. The Metal3 pad meets the same three conditions against every Metal3 polygon of the cell, template straps included.

All distances are Euclidean, edge to edge, and a distance exactly at the rule passes. The parts wider than `Mn_e_w` are the foreign region opened by `Mn_e_w`/2 (shrunk, then grown back by the same amount), so a part exactly `Mn_e_w` wide drops out. The parallel run length of the wide rule is not taken into account, which makes the count conservative. Keep-outs are not looked at, because no cell has one on Metal2 or Metal3.

## Report

One file per cell, with a title line and one line per signal pin:

    # pin access of CELL: Via2 on Metal2 and Metal3 tracks, 2 points a pin
    pin NET X1 Y1 X2 Y2 points N X,Y X,Y ...

Coordinates are in um with three decimals, and the points are sorted by x, then y. lupgen writes the pins in the order of their statements, and the KLayout script sorts them by net, then rectangle. Reports are therefore compared pin by pin, matched on net and rectangle, and must have the same points. A cell with no signal pin has the title line alone.

The KLayout script is run as

    $PYTHON_EXE klayout/pin_access.py build/gds/CELL.gds -o REPORT.txt [--template cells/template.sym]

It flattens the cell before it reads Metal2, Metal3 and Via2, and takes the kit from `PDK_ROOT` (or `--pdk-root`). A missing or unreadable GDS, a file without exactly one top cell, an unlabelled pin, a template without both track statements or a missing rule key stops it with a message and a non-zero exit, and no report is written.

## Sign-off

The bench `pin_access` (`benches/pin_access.py`) reads lupgen's report of every library cell that has a layout and prints two figures.

| figure | meaning | row |
|---|---|---|
| `fraction` | signal pins with at least 2 access points over all signal pins, pooled over the cells | `pin_access`, at least 1 |
| `misses` | signal pins with fewer than 2 access points | none |

Each miss is named on stderr with its cell, net, rectangle and count, and cells listed without a layout are skipped with a note. A missing or garbled report makes the bench fail. The bench also holds the pins to the cell's ports in the netlist that signoff gives it. Every pin must be a port, and every port other than a template strap must have a pin. For that reason every drawn cell must be listed in the bench's `cell` key. Pin access depends on geometry alone, so the bench declares no corners.
