# Symbolic layout format

Every lupeck cell is written as a symbolic layout in `cells/NAME/NAME.sym`. lupgen reads it together with the template, `cells/template.sym`, and the device JSON that `klayout/devices.py` writes, and turns it into the cell's GDS and LEF. The template fixes what every cell shares (site, rails, Metal3 straps, the tap policy). A cell file adds its devices and the metal that joins them.

Both files are plain text with one statement a line. Words are separated by blanks, `#` starts a comment, and blank lines are ignored. The first statement of a cell file is `cell`, the first statement of a template is `site`, and both end with `end`. A file that stops before `end` is truncated. Any error names the file and line, and lupgen then writes no output at all.

## Coordinates

All lengths are in um. A coordinate is one of:

| form | meaning | example |
|---|---|---|
| number | um from the cell origin (lower left corner) | `1.44` |
| `sN` | x of site edge N, N x 0.48 | `s3` = 1.44 |
| `cN` | x of Metal2 track N, 0.24 + N x 0.48 | `c2` = 1.20 |
| `rN` | y of Metal1 and Metal3 track N, 0.21 + N x 0.42 | `r18` = 7.77 |

`sN` and `cN` are x coordinates only, and `rN` is a y coordinate only. The template's Metal1 and Metal3 tracks must agree for `rN` to mean one thing.
| any of these with `+D` or `-D` | offset by D um | `r10+0.05` |

Pitches and offsets come from the template's `tracks` statements. A point is written `X,Y` with no blank. Every resulting coordinate must lie on the kit's manufacturing grid (the `grid` value of the kit's rule JSON, 0.005 um).

## Cell statements

| statement | meaning |
|---|---|
| `cell NAME` | starts the cell |
| `width N` | cell width in sites |
| `device NAME PCELL at X,Y ORIENT KEY=VALUE ... pins TERM=NET ...` | a kit PCell from SG13_dev |
| `strap NET LAYER WIDTH P1 P2 [P3 ...]` | a Manhattan wire |
| `via NET LOWER UPPER P [array COLS ROWS [DX DY]] [extend up\|down\|left\|right]` | a via or via stack with its landing pads |
| `ring NET around DEV [DEV ...]` | a substrate tap ring by the template's tap policy |
| `tie NET DEV [DEV ...]` | contacts and Metal1 on the substrate tie of each named npn13G2 |
| `pin NET LAYER P1 P2 [input\|output\|inout]` | a pin rectangle with its label |
| `keepout LAYER P1 P2` | a region lupgen must leave empty on LAYER |
| `route NET [NET ...]` | nets that lupgen joins with wires on the Metal1 and Metal2 tracks |
| `end` | ends the cell |

### device

`at X,Y` places the PCell origin, as a GDS reference would. ORIENT is `R0`, `R90`, `R180`, `R270`, `MX` (mirrored about the x axis) or `MY` (mirrored about the y axis). Every `KEY=VALUE` before `pins` is passed to the PCell (`w=5u`), as a number where the PCell declares the parameter a number and as text otherwise, and the script fails on a parameter that the PCell does not declare or a number that does not read. After `pins` each terminal of the device is given its net. The terminals are:

| PCell | terminals | shapes |
|---|---|---|
| rppd, rhigh, rsil | `1`, `2` | Metal1 contact heads at the two ends of the resistor; `1` is the lower one in R0, or the left one where an even `NumberOfSegments` puts both at the bottom |
| cmim | `PLUS`, `MINUS` | TopMetal1 (top plate) and Metal5 (bottom plate) |
| npn13G2 | `C`, `B`, `E` | Metal1 bars above (`C`) and below (`B`) the emitter, and its Metal2 plate (`E`), each the drawing shape under the PCell's pin. Any Nx (1 to 10). The substrate tie is not a terminal (see `tie`). |
| nmos | `S`, `D`, `G` | the Metal1 strips over the diffusion, alternating from the source at the origin, and the GatPoly fingers |
| via_stack | `T` | its Metal1; with `b_layer=GatPoly` and `t_layer=Metal1` it joins a MOS's gate fingers |

A resistor's and a MOS's bulk is the substrate and is not written. A MOS's fingers are joined by a via_stack placed over their ends, which lupgen does not see as a connection, so the kit's LVS holds the gate. Other PCells need a terminal map in `klayout/devices.py` before they can be used.

### strap

A strap of width WIDTH runs along the centre line P1, P2, ... Each segment must be horizontal or vertical. Segments are extended by half the width at inner corners so that bends are filled, and the two ends stop flush at P1 and the last point. A two-point strap is therefore a rectangle, which is also how wide blocks are drawn.

### via

`via NET Metal1 Metal2 P` places one Via1 at P. With LOWER and UPPER more than one level apart it places the whole stack, for example Metal1 to TopMetal1 gives Via1, Via2, Via3, Via4 and TopVia1 centred on P. `array COLS ROWS` repeats it to the right and upwards, with P the centre of the lower left cut. The default pitch is the largest cut size plus space among the stack's levels, with the array space (`V1_b1`, `Vn_b1`) once the array has more rows and more columns than the kit's `V1_b1_nr` or `Vn_b1_nr`. DX and DY override it.

Every metal that a via touches gets a pad, unless same-net metal (a strap, rail, ring, pin or device terminal) already encloses the cut by the side enclosure all round and by the end cap on two opposite sides. The pad encloses the cut by the larger of the two enclosure rules that apply to that metal (from the cut below and the cut above), with the end-cap enclosure along the layer's preferred direction (horizontal for Metal1, Metal3 and Metal5, vertical for Metal2 and Metal4). Where the piece of metal that a pad merges into (with straps, rails, other pads and device terminals of the same net) is still under the layer's minimum area, the pad is lengthened along the preferred direction, symmetrically unless `extend` says which way. A pad lengthened one way keeps only the side enclosure at its fixed end and has the end cap on both long sides. Pads are at least the layer's minimum width, and TopMetal1 pads at least `TM1_a` each way. The kit's DRC JSON has no `Mn_c1`, so lupgen takes keys missing there from the PyCell JSON beside it (`sg13g2_tech.json`); a key in neither file is an error.

### ring

A ring of Activ and pSD, with Cont on all four sides and a narrower Metal1 ring centred on it, around the union of the named devices' bounding boxes. Activ width, Metal1 width, clearance, pSD enclosure and the largest contact pitch are the template's `tap` values. The ring's Metal1 is on NET. lupgen does not join the ring to a rail; the cell draws that strap.

### tie

The npn13G2 PCell draws its substrate tie (a 0.50 um ring of Activ under pSD, 6.30 um by 6.71 um outside for Nx = 1) without contacts. `tie` draws on it what `ring` draws on its own Activ: a Metal1 ring of the template's tap metal width centred on the tie, and Cont on the same centre line, one in each corner and at most the tap pitch apart along every side. The tie's Activ counts as a terminal of the device on NET, so that the checks see the contacts land; the GDS keeps the PCell's Activ only. A device takes one tie. Columns placed 5.80 um apart share one side of their ties exactly, and a contact that two ties place at one spot is drawn once. As with `ring`, the cell draws the strap that joins the tie to the VSS rail.

### pin

A rectangle on LAYER with the pin purpose and a label at its centre. On Metal2 the rectangle must contain a Metal2 track with room for a minimum-width wire on it. The direction goes into the LEF (default `inout`).

### keepout

Nothing that lupgen draws may overlap the region on LAYER, template straps and devices included, and the LEF covers it with an obstruction.

### route

Each named net has its separate pieces joined by lupgen's maze router: device terminals, straps, via pads and pins, each piece taken together with everything that its own cuts join to it. A net must be drawn by some other statement, and may be named once. Light nets are routed, and nets that carry the tail current stay explicit straps, sized by hand for their current (Cell template, Current density).

The router works on the template's tracks, Metal1 horizontal at y = 0.21 + 0.42 m and Metal2 vertical at x = 0.24 + 0.48 n, with a Via1 possible at every crossing.

| item | size | from |
|---|---|---|
| Metal1 wire | 0.21 um wide | `V1_a` + 2 `V1_c`, over `M1_a` |
| Metal2 wire | 0.20 um wide | `Mn_a` |
| Metal1 pad at a Via1 | 0.29 um along the track | `V1_a` + 2 `V1_c1` |
| Metal2 pad at a Via1 | 0.30 um along the track | a one-pitch jog between two vias meets `Mn_d` (0.144 um2) |
| cost of a step | 0.48 um on Metal1, 0.42 um on Metal2, 0.90 um for a via | the pitches |

A wire, pad or cut is legal where it keeps these distances, all Euclidean and edge to edge.

- Metal of every other net, device metal outside its terminals included: the plain space (`M1_b`, `Mn_b`), and the wide space (`M1_e`, `M1_f`, `Mn_e`, `Mn_f`) from parts wider than the rule's width. The run length of the wide rules is ignored, so a short wire beside a wide shape is kept as far off as a long one. For that reason the Metal1 tracks next to the rails (rows 1 and 22) are unusable, as are rows 0 and 23 under them.
- Keep-outs and reserved bands on Metal1 and Metal2: no overlap.
- The cell edges: half the plain space, as for every other shape.
- Every Via1 cut of the cell: `V1_b`.
- Metal of its own net: overlap, or the plain space. An overlap joins only where it is at least the layer's minimum width across in one direction, because a thinner one at a corner leaves a neck. Via pads are not held to their own net. Every vertex square of a path lies in one of the path's wires, which are, or in a terminal that the path joins, so only a pad's end cap (0.04 um on Metal1, 0.05 um on Metal2, past the square) can come nearer to its own net than the space. Our checks below do not see that case, and the kit's DRC does.

A terminal is entered at the track vertices whose wire square overlaps its metal by that minimum width. A terminal that no such vertex reaches is an error. From the first terminal (lowest x, then y), Boost.Graph's A* search finds the cheapest path from everything already joined to the nearest terminal not yet joined, until the net is whole. Its heuristic is the Manhattan distance to the nearest box of goal vertices, which no path undercuts.

Nets are routed in name order, so the order of the statements does not matter. Ties between paths of equal cost go to the path that the search reaches first, in a graph built in a fixed order (row, column, Metal1 before Metal2). The same file therefore always gives the same wires. A net that cannot be joined moves to the head of the order, and every net is routed again. A net that fails at the head, or after as many rounds as there are routed nets, is an error that names the net and the terminals that it could not join, and lupgen writes nothing.

The wires are drawn with the cell's shapes, merged per layer in the GDS and covered by the LEF's obstructions, and the checks below hold them to the same rules as every other shape.

## Template statements

| statement | meaning |
|---|---|
| `site NAME WIDTH HEIGHT` | the row site |
| `tracks LAYER PITCH OFFSET` | the track grid of a layer, along its preferred direction |
| `strap NET LAYER WIDTH across Y USE` | a horizontal strap over the whole cell width, centred at Y; USE is `power`, `ground` or `signal` |
| `railvia NET LOWER UPPER Y every N from K [extend up\|down]` | vias between a rail and its strap on every Nth Metal2 track from track K, where the pads keep the side margins |
| `reserve LAYER FROM TO NAME` | tracks FROM to TO of LAYER are kept free of cell drawing and devices in every cell |
| `tap ptap width W metal M pitch P psd E clear C` | the tap policy used by `ring` |
| `end` | ends the template |

A strap centred on the top or bottom edge is shared with the flipped row beside it, as the rails are. Every template strap becomes a LEF pin of its net with `SHAPE ABUTMENT`, and its label is written in every cell.

## Checks

Before it draws a statement, lupgen refuses one whose extent leaves the cell: a device's bounding box, a strap segment with its caps, a via array's cuts, a ring with its pSD, a pin or a keep-out. The message names the edge that it crosses. A via array whose DX or DY is under the cut size plus the cut space is refused there too. A cell is at most 10000 sites wide. Every check's work then grows with the shapes that a cell of that size can hold, and a layer that holds more cuts, or more separate pieces of metal, than can stand at the minimum size and space across the cell is refused before the pairwise checks.

lupgen refuses a layout that breaks any of these, and names the rule key of the kit's JSON:

- every coordinate on the grid (`grid`);
- every wire and pad at least the layer's minimum width (`M1_a`, `Mn_a`, `TM1_a`);
- shapes on one metal layer at least the layer's space apart, between nets and between separate pieces of one net, device shapes included; the wide-metal space (`M1_e`, `M1_f`, `Mn_e`, `Mn_f`) applies where either shape is wider than its threshold over a parallel run longer than the rule's run length (`M1_b`, `Mn_b`, `TM1_b` otherwise);
- every merged piece of metal at least the minimum area (`M1_d`, `Mn_d`), where a template strap that spans the cell counts one more site of itself, the least that a neighbour adds in a row;
- via cuts at their fixed size and spacing (`V1_a`, `V1_b`, `V1_b1`, `Vn_a`, `Vn_b`, `Vn_b1`, `TV1_a`, `TV1_b`);
- every shape other than a template strap or rail at least half the layer's space from each cell edge, rounded up to the grid and taken from the wide rule for wide shapes, so that cells abut in any flip (nSD has no space rule in the kit's JSON and is not checked);
- ring contacts no farther apart than the tap pitch and no closer than `Cnt_a` + `Cnt_b`, with `Cnt_c` of Activ and `M1_c` of Metal1 beside them;
- nothing in a reserved band or a keep-out;
- every net in one connected piece, device terminals included, and no two nets touching.

The rail and the strap of a `railvia` net may stay apart in a cell too narrow for any of its rail vias (under four sites with the row template), because the wider cells of the row join them.
