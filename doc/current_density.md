# Current density inside a cell

Heavy nets of a cell are drawn as explicit straps and via arrays, sized by hand for their current (Cell template, section Current density). `benches/current_density.py` holds that wiring to the limits of the SG13G2 Process Specification, section 2.15, as the Cell template lists them. It runs as the `post` script of a cell's bench, so it reads the device currents of each run and judges the cell at every corner and point that the bench is run at. Its figure is the largest current over capacity of any held item, and a row bounds it at 1.

    python3 benches/current_density.py CELL [--currents FILE] [--sym cells/CELL/CELL.sym]
        [--template cells/template.sym] [--devices build/devices/CELL.json]

The currents default to `$SIGNOFF_DIR/run.log`, the output of the deck that signoff has just run. The script reads the cell's symbolic layout, the template and the device file that `klayout/devices.py` writes.

## Device currents

The bench prints one line per terminal current, in mA, in the form `name = value`. Device names are those of the symbolic layout in lower case.

| PCell | figures |
|---|---|
| npn13G2 | `iterm_DEV_T_peak_ma` and `iterm_DEV_T_avg_ma`, T in `c`, `b`, `e` |
| rppd, rhigh, rsil | `iterm_DEV_peak_ma` and `iterm_DEV_avg_ma`, the same current at both heads |
| sg13_lv_nmos and the other MOS | as a resistor, for every terminal but the gate `G` |

A name printed more than once (the bench prints once per load) counts with its largest magnitude. The sign is ignored. The MOS gate, the cmim plates and via_stack devices carry no DC current, so they are not looked up and have no contact row. The device step has no terminal map for the MOS PCells yet, and the check takes the gate to be the terminal named `G`.

## Held items

| item | current | capacity |
|---|---|---|
| contact row of a device terminal | the terminal current | cuts under the terminal times the cut limit |
| `strap` | the net bound | the wire limit for its layer and width |
| `via`, one via or an array, stacks included | the net bound | COLS x ROWS cuts at the lowest cut limit of its levels |
| every net named in `route` | the net bound | 0.36 mA, the Metal1 limit of the router's 0.21 um wire |

A contact row is the device's Cont under a Metal1 terminal, or its Via1 under a Metal2 terminal (the npn13G2 emitter plate). Every cut polygon whose bounding box overlaps the terminal's metal is counted. The kit's resistors and the npn13G2 collector and base draw bar contacts, which count as their area over one 0.16 x 0.16 um cut. A Via1 counts as its area over one 0.19 x 0.19 um cut, which is one for every cut that the kit draws. A w = 0.5 um rppd head therefore holds 2.25 Cont cuts (0.675 mA), and an npn13G2 with Nx = 1 holds 8 Via1 cuts under its emitter (3.2 mA).

Peak and average are held separately, and an item's ratio is the larger of the two. The table's limits are DC limits, so holding the peak to them is conservative.

## Net bound

The device terminals of a net are its only sources inside the cell, and their currents add to zero. Current in a resistive net flows from higher to lower potential, so it can be split into paths from the terminals that inject current to those that take it. Any strap or cut of the net therefore carries at most the total injected, which is half the sum of the magnitudes of all currents entering the net. For a net that is not a port, that is half the sum of its device terminal currents.

A port (a net with a `pin`, or a template strap net) also takes the current of the block outside. That current is at most the sum of the device terminal currents, so the bound of a port is the full sum. Peak and average sums are taken separately.

Both sums are taken over the whole net, so the bound does not see which branch of a net carries the current. A branch that joins a light device to a heavy net is held to the heavy current. For that reason a heavy net must not be named in `route`. In lup_term100 the net CT carries 3 mA between RA and RB through its 4.96 um Metal1 block, and its routed wire to RH, its Metal2 strap and its Via2 to C1 carry only the small currents of RH and C1, yet each is held to 3 mA. Only the bench of lup_ecl_buf_x1 prints device currents, so lup_term100 is not checked.

## Output

| figure | meaning |
|---|---|
| `current_density` | largest current over capacity of any held item, peak or average |

Every item over its limit is named on stderr with its net, its statement, layer, width or cut count, its line in the symbolic layout, its peak and average current and its capacity. The worst item is named the same way on a `worst:` line. The test case `hand.sym` gives

    over: net TAIL via Via1 2 cuts, Metal1 to Metal3 (hand.sym:10) peak 1.01 mA, average 0.808 mA, capacity 0.8 mA

An item exactly at its limit passes. The script stops with a message that names the file and exits non-zero, printing no figure, when an input cannot be read:

- a missing current file, or one without any `iterm_` line;
- a garbled `iterm_` line (no number, `nan`, or a name that is not `iterm_..._peak_ma` or `iterm_..._avg_ma`);
- a device terminal of the symbolic layout with no current, peak or average, in the file;
- a missing or truncated symbolic layout or template, or an unknown statement in either;
- a missing device file, a device or terminal that it lacks, or a terminal with no cut under it;
- a strap or via on a layer that the limits table does not hold (TopMetal2, TopVia2), or a wire under the table's least width.

## What the check does not see

- The router's own wires are held only as a class, to the narrowest wire that the router draws. Their real widths and the Via1 at each bend are not read.
- Template straps, rails and rail vias are left to the power-grid run of the routed block, because their current is shared with the rest of the row. A cell still draws VCC through its own vias where the rail vias cannot carry it (Cell template, section Rails and straps).
- Pins, via pads, tap rings and the wiring inside a PCell are not held.
- The resistor body limit of the Process Specification, section 2.8, is a sizing rule of the device and is not held here.
