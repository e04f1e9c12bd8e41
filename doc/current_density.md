# Current density inside a cell

Heavy nets of a cell are drawn as explicit straps and via arrays, sized by hand for their current (Cell template, section Current density). `benches/current_density.py` holds that wiring to the limits of the SG13G2 Process Specification, section 2.15, as the Cell template lists them. It runs as the `post` script of a cell's bench, so it reads the device currents of each run and judges the cell at every corner and point that the bench is run at. Its figure is the largest current over capacity of any held item, and a row bounds it at 1.

    python3 benches/current_density.py CELL [--currents FILE] [--sym cells/CELL/CELL.sym]
        [--template cells/template.sym] [--devices build/devices/CELL.json] [--pdk-root DIR] [--kit ihp-sg13g2]

The currents default to `$SIGNOFF_DIR/run.log`, the output of the deck that signoff has just run, and the kit root to `$PDK_ROOT`. The script reads the cell's symbolic layout, the template, the device file that `klayout/devices.py` writes and the kit's rule tables, which give the via cut sizes, spaces and enclosures.

No item is held to a current it cannot carry. Each strap and via array is held to a bound that follows from what it joins: a stub to a light branch carries that branch's current, and a tap of one resistor to a rail carries that resistor's current, however heavy the rest of the net is.

## Device currents

The bench prints one line per terminal current, in mA, in the form `name = value`. Device names are those of the symbolic layout in lower case.

| PCell | figures |
|---|---|
| npn13G2 | `iterm_DEV_T_peak_ma` and `iterm_DEV_T_avg_ma`, T in `c`, `b`, `e` |
| rppd, rhigh, rsil | `iterm_DEV_peak_ma` and `iterm_DEV_avg_ma`, the same current at both heads |
| nmos, pmos, nmosHV, pmosHV (and the model names sg13_lv_nmos and so on) | as a resistor, for every terminal but the gate `G` |

A name printed more than once (the bench prints once per load) counts with its largest magnitude. The sign is ignored. The MOS gate (the terminal named `G`), the cmim plates and via_stack devices carry no DC current, so they are not looked up and have no contact row.

## Held items

| item | current | capacity |
|---|---|---|
| contact row of a device terminal | the terminal current | cuts under the terminal times the cut limit |
| `strap` | its bound | the wire limit for its layer and width |
| `via`, one via or an array, stacks included | its bound | COLS x ROWS cuts at the lowest cut limit of its levels |
| every net named in `route` | the bound of the router's wires | 0.36 mA, the Metal1 limit of the router's 0.21 um wire |

A contact row is the device's Cont under a Metal1 terminal, or its Via1 under a Metal2 terminal (the npn13G2 emitter plate). Every cut polygon whose bounding box overlaps the terminal's metal is counted. The kit's resistors and the npn13G2 collector and base draw bar contacts, which count as their area over one 0.16 x 0.16 um cut. A Via1 counts as its area over one 0.19 x 0.19 um cut, which is one for every cut that the kit draws. A w = 0.5 um rppd head therefore holds 2.25 Cont cuts (0.675 mA), and an npn13G2 with Nx = 1 holds 8 Via1 cuts under its emitter (3.2 mA).

Peak and average are held separately, and an item's ratio is the larger of the two. The table's limits are DC limits, so holding the peak to them is conservative.

## Geometry

The check draws each net as lupgen does, from the symbolic layout and the template (Symbolic layout format):

- coordinates in every form: numbers, `sN`, `cN` and `rN`, each with a `+D` or `-D` offset, with the site width and the track pitches and offsets of the template;
- straps segment by segment, with flush ends and inner corners extended by half the width;
- via arrays as the extent of their cuts on each cut level, at lupgen's pitch where the statement gives none (the largest cut size plus space of the stack, with the array space above `V1_b1_nr` or `Vn_b1_nr` rows and columns). Each metal that an array touches is taken as that extent, the middle metals of a stack as the extent of both levels;
- pins, template straps and rails across the whole cell;
- the template's rail vias where lupgen places them, with their pads (a Metal2 pad of 0.29 x 0.50 um in the row template, so a Metal2 strap that stops under the rail joins it through the pad);
- device terminals from the device file, each polygon placed by the device's `at` and orientation.

Shapes of one net join where they overlap on one layer or share an edge; a common corner does not join. Each strap and via statement is one node of the net's graph, and so is each polygon of a device terminal, so the fingers of a MOS are separate nodes. The template straps, rails, rail vias and pins of a net together are one node, the port.

## Bounds

The device terminals of a net and its port are the only places where current enters or leaves it. Current in a resistive net flows from higher to lower potential, so it splits into paths from the terminals that inject it to those that take it, and no path passes a node twice. A terminal part counts with the whole terminal current. The port counts with the sum of all terminal currents of the net, which is the most it can carry by KCL.

We bound each item from the parts of the net that it joins:

- **Bridge.** An item whose removal leaves the shapes it touched in k separate parts, with current sums S_1 .. S_k, carries at most min(sum S / 2, sum S - max S). The parts that inject the current and the parts that take it are apart, so each side holds at most half the sum, and one side lacks the largest part. A stub to a branch of 0.01 mA on a net of 2 mA is held to 0.01 mA. A tap between one resistor and the port is held to that resistor's current, because the port's sum is at least the rest.
- **Loops.** Where the item lies in a loop, or meets only one shape and may lie along it, the bridge rule is taken over a region instead: the item with every loop through it, and the one shape that it meets. Each part outside the region meets it at a single node, so the current through the region comes from one such part, or a terminal inside the region, and goes to another. The bound is never above half the sum of the connected piece that holds the item (the full sum where the piece holds the port). Two parallel straps between the same via arrays are each held to the full current that passes them.
- **Port.** A path of current passes the port at most once, so each path through an item starts or ends in a part that the item touches other than the port. The item carries at most the sum of those parts. Three parallel taps from one collector to the VCC strap are each held to the collector current, not to the net's sum.

A piece that never reaches the port or a terminal carries nothing. Sums of peak and of average currents are taken separately, so the largest part may be a different one for each.

For a net named in `route`, the router's wires join the drawn pieces. From the first piece, each of its paths runs from what is already joined to the nearest piece not yet joined and stops there (Symbolic layout format, section route), so the wires form a tree between pieces and close no loop. The bridge and loop rules then still hold when every other piece is counted as one more part, wherever the router hangs it. The port rule is not used, because the router can join the parts that it counts on. The router's wires of a net are held to the bridge bound between the net's pieces, which is at most the current of all pieces but the heaviest. In lup_term100, with RA and RB at 3 mA and RH at 5 uA, the route of CT, its Metal2 strap and its Via2 to C1 are each held to RH's 5 uA, and the 4.96 um block to 3.0025 mA.

In a net that is not routed, the terminals that carry current and the port must lie in one piece, as lupgen requires. Otherwise the check stops, because a join that it does not draw (a via pad, ring or tie) may carry current past the items it judges.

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
- a missing or truncated symbolic layout or template, an unknown statement in either, a garbled coordinate or one off the 1 nm grid, or an unknown orientation;
- a missing device file, a device or terminal that it lacks, a terminal with no cut under it, or a terminal polygon that is not Manhattan;
- a strap or via on a layer that the limits table does not hold (TopMetal2, TopVia2), or a wire under the table's least width;
- no kit root, or a rule table of the kit that cannot be read or lacks a rule;
- a net that is not routed and falls apart into pieces that carry current.

## What the check does not see

- The port is one node without resistance. Current that runs along a template strap and partly through the cell's metal beside it is not counted; the power-grid run of the routed block holds the straps and what runs beside them.
- How current divides between parallel shapes, or between the cuts of one array, is not worked out. Each of three parallel taps is held to the whole current of the three, and a strap that joins the pads of an array is held to what passes the array.
- A strap is one item, so all its segments are held to the current of its heaviest one.
- Via pads of the cell, tap rings and substrate ties are not drawn. A loop that only a pad closes is missed, and a net that only they join fails the check.
- The router's own wires are held only as a class, to the narrowest wire that the router draws. Their real widths and the Via1 at each bend are not read.
- Template straps, rails and rail vias are left to the power-grid run of the routed block, because their current is shared with the rest of the row. A cell still draws VCC through its own vias where the rail vias cannot carry it (Cell template, section Rails and straps).
- Pins, via pads, tap rings and the wiring inside a PCell are not held.
- The resistor body limit of the Process Specification, section 2.8, is a sizing rule of the device and is not held here.
