# Cell template

Every lupeck row cell is built on one template, so that cells abut in rows, share their rails and straps, and can be placed by OpenROAD. The values below are the ones in `cells/template.sym`, which lupgen reads. They change only through a design review, because every cell, LEF view and the routed block depend on them.

## Site and rows

| item | value |
|---|---|
| site | `lup_site`, 0.48 um x 10.08 um, CLASS CORE, SYMMETRY X Y |
| cell width | a whole number of sites |
| cell height | 10.08 um = 3.78 um + 15 tracks of 0.42 um |
| rows | alternate rows are flipped (MX), so that neighbouring rows share the VCC edge or the VSS edge |

The height follows from the HBT column. An npn13G2 with its substrate-tie ring is 7.11 um tall in pSD, and the rest of the height must leave at least five free Metal1 tracks over the column for the latch's inner nets. With the template below, at least five Metal1 tracks stay free over a column wherever its centre sits between the pSD margins, and six where lupeck places it (see "Tracks over an HBT column").

## Rails and straps

| net | layer | centre | width | in each cell | LEF use |
|---|---|---|---|---|---|
| VSS | Metal1 | bottom edge, y = 0 | 0.62 um | 0.31 um | GROUND |
| VCC | Metal1 | top edge, y = 10.08 | 0.62 um | 0.31 um | POWER |
| VEE | Metal3 | bottom edge, y = 0 | 2.10 um | 1.05 um | GROUND |
| VCC | Metal3 | top edge, y = 10.08 | 2.10 um | 1.05 um | POWER |
| VCS | Metal3 | track 3, y = 1.47 | 0.20 um | whole | SIGNAL |
| VBB | Metal3 | track 18, y = 7.77 | 0.20 um | whole | SIGNAL |
| VCAS | Metal3 | track 19, y = 8.19 | 0.20 um | whole | SIGNAL |
| VR | Metal3 | track 5, y = 2.31 | 1.00 um | whole | SIGNAL |

Every strap runs across the whole cell and is a LEF pin with SHAPE ABUTMENT. The edge straps are shared with the flipped row beside, as the rails are. The placer leaves gaps between cells, so the rows are filled with lup_fill cells of 1, 2, 4 and 8 sites, which carry every rail and strap and nothing else, and lup_bias_vcs is placed at fixed sites. A gap then never opens VEE or a bias net. VSS is the substrate and is joined to VEE only outside the cells, so VEE and the bias nets never use the Metal1 rails.

In every cell of four sites or more, the VCC rail is joined to the VCC strap by a Via1 and Via2 stack on every fourth Metal2 track, starting at track 2, wherever the stack keeps the side margins. The Metal2 pad of each stack is 0.29 um wide and 0.50 um tall (the minimum area) and reaches down from 0.105 um under the top edge, so three of every four Metal2 tracks can still cross the rail. The rail only distributes VCC locally. A cell whose VCC current exceeds what its stacks carry (0.4 mA per stack) draws it from the Metal3 strap through its own vias.

The rail is 0.62 um wide so that a Via1 with its enclosure fits inside the cell's half of the rail and stays 0.11 um from the edge, half the Via1 space. The cuts of two flipped rows then never come closer than the rule allows, wherever each cell puts them.

## Track grids

| layer | direction | pitch | offset | use |
|---|---|---|---|---|
| Metal1 | horizontal | 0.42 um | 0.21 um | tracks 1 to 22 inside the cell; tracks 0 and 23 lie under the rails |
| Metal2 | vertical | 0.48 um | 0.24 um | cell wiring and every signal pin |
| Metal3 | horizontal | 0.42 um | 0.21 um | straps and signal tracks |

Metal3 is shared out as follows.

| tracks | use |
|---|---|
| 0 to 2 | VEE strap |
| 3 | VCS |
| 4 to 6 | VR strap, laid for the APD pull-down return and unused since the row study |
| 7 to 17 | free for signals |
| 18 | VBB |
| 19 | VCAS |
| 20 | free for signals |
| 21 to 23 | VCC strap |

The VR strap is 1.0 um wide, centred on track 5, so it keeps the wide-metal space of 0.24 um to VCS and to a wire on track 7. It was laid for the return level of Q2. The row study (`doc/row_study.md`) returns Q2 into VEE instead, so no cell uses VR now; the strap and the VR port stay in every cell until a design review frees tracks 4 to 6, so that any cell can still sit beside any other.

## Wells, implants and edges

- No NWell reaches a cell edge. Only lup_cml2cmos may draw NWell into a fixed band at its edge.
- pSD stays at least 0.16 um inside every cell edge, half of pSD.b (0.31 um) rounded up to the grid.
- Every other shape keeps half its layer's space from each edge, rounded up to the 0.005 um grid, with the wide-metal space for wide shapes. Only the template straps and rails cross the edge. lupgen enforces this, so any two cells abut in any flip.

## Fillers

The fillers lup_fill_1, lup_fill_2, lup_fill_4 and lup_fill_8 are 1, 2, 4 and 8 sites wide. Each holds the two Metal1 rails, the six Metal3 straps, their pins and labels, and the rail vias that fit, and nothing else: no device, well, implant or tap. Their ports are the template's nets in the order VCC VSS VEE VCS VCAS VBB VR.

| cell | width | VCC rail via stacks |
|---|---|---|
| lup_fill_1 | 0.48 um | none |
| lup_fill_2 | 0.96 um | none |
| lup_fill_4 | 1.92 um | 1 (track 2) |
| lup_fill_8 | 3.84 um | 2 (tracks 2 and 6) |

Two things hold only because a filler is never placed alone:

- In lup_fill_1 and lup_fill_2 the VCC rail and the VCC strap are not joined inside the cell. The wider cells of the row join them, so lupgen accepts the two pieces for a `railvia` net that got no via, and signoff's LVS takes VCC as joined by the level above.
- In lup_fill_1 each 0.20 um strap (VCS, VBB, VCAS) holds 0.096 um2 of Metal3, under M3.d (0.144 um2). Beside any other cell it holds at least 0.192 um2, so lupgen judges a strap that spans the cell with one more site of itself.

## Tap policy

Every HBT sits in a ptap ring with contacts on all four sides, tied to VSS, so the rows need no tap cells. The npn13G2 PCell already draws its substrate-tie ring of Activ and pSD (0.50 um wide). The cell adds Cont and Metal1 on it (`tie` in the symbolic layout). Columns 5.80 um apart share one side of their ties, Activ, contacts and Metal1 alike, and lup_ecl_buf_x1 places its HBTs so. Passive devices are surrounded by a ring that lupgen draws (`ring` in the symbolic layout).

| item | value |
|---|---|
| ring Activ width | 0.36 um (lupgen's rings), 0.50 um (npn13G2 substrate tie) |
| Metal1 | 0.26 um wide, centred on the Activ ring, on VSS |
| pSD enclosure of the ring Activ | 0.10 um |
| clearance from the devices' bounding boxes to the ring | 0.50 um |
| contact pitch along every side | at most 0.60 um, one contact in each corner |
| connection | the ring's Metal1 is strapped to the VSS rail in the same cell |

`make taps` checks the policy on the GDS of every drawn cell with `klayout/tap_policy.py`, and `make test` depends on it. An npn13G2 is found by its TRANS and EmWind shapes, and its ring is the PCell's Activ around TRANS. A lupgen ring is an Activ ring drawn in the cell itself. On each side, the contacts that sit on the side's Activ with the Cnt_c enclosure are counted, a neighbour's shared contacts included. A side fails when a corner has no contact, when two neighbouring contacts are more than the template's tap pitch apart, when a contact has no Metal1 over it, or when that Metal1 is not on the net labelled VSS (traced from Metal1 to TopMetal2 through the vias). The message names the cell, the device or the ring's lower left corner, the side and the figure, with the largest gap of a side. A missing or unreadable GDS fails, and a cell with no HBT and no ring passes with a line that says so.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15 (11 years at 105 C), and the rppd limit of its section 2.8.

| layer | limit |
|---|---|
| Metal1 | 0.36 mA for widths of 0.16 to 0.36 um, 1 mA/um above |
| Metal2 to Metal5 | 0.6 mA for widths of 0.2 to 0.3 um, 2 mA/um above 0.3 um |
| TopMetal1 | 15 mA/um |
| Cont | 0.3 mA per cut |
| Via1 to Via4 | 0.4 mA per cut |
| TopVia1 | 1.4 mA per cut |
| rppd | 1.2 mA/um of width |

What each rail and strap can carry:

| strap | width | capacity | shared by |
|---|---|---|---|
| VCC and VSS rails, Metal1 | 0.62 um | 0.62 mA | two rows |
| VCC and VEE straps, Metal3 | 2.10 um | 4.2 mA | two rows |
| VCS, VBB, VCAS, Metal3 | 0.20 um | 0.6 mA | one row |
| VR, Metal3 | 1.00 um | 2.0 mA | one row |

The routed block feeds VCC and VEE from Metal4 stripes that cross the rows every 40.32 um (84 sites). Each strap is fed from both ends of a span, so its largest current is the current that both rows draw in one half span. It stays within 4.2 mA while the rows draw no more than 0.104 mA per um of row length, averaged over any 40 um. lup_ecl_buf_x1 (about 2 mA in 900 um2, 89 um long) draws 0.022 mA/um. Over a half span of 20.16 um the strap has 9.6 squares of 88 mOhm (the Metal3 typical value), so at the full 4.2 mA, spread along the span, VEE rises by about 1.8 mV at 27 C and 2.8 mV with the largest sheet resistance (103 mOhm) and its temperature coefficient at 125 C, within the 5 mV that the bias budget allows. Each Metal4 stripe crossing meets 8.4 mA from the two half spans beside it and needs at least 21 Via3 cuts on each strap.

A net whose peak current is above what a minimum-width Metal1 track carries is drawn as an explicit strap of the width that its current needs, so the router only routes light nets.

## Tracks over an HBT column

A Metal1 track passes over an HBT column only above or below its tap ring, because the ring's Metal1 closes the column on all four sides. The free tracks were counted by `study/template_tracks.py` (run with `klayout -zz -r` and KLAYOUT_PATH set to the kit's KLayout folder) for an npn13G2 (Nx = 1) with the PCell's own shapes, the ring's 0.26 um Metal1 over its 0.50 um Activ ring, the rails, and the kit's Metal1 space (0.18 um, or 0.22 um next to metal wider than 0.3 um). The column's centre was stepped in 10 nm steps over its whole allowed range, 3.49 um to 6.14 um above the bottom edge.

| column centre | free Metal1 tracks |
|---|---|
| anywhere in the range | at least 5 |
| 4.74 um to 4.89 um | 6 (tracks 1 to 3 and 20 to 22) |

HBT columns are centred at 4.80 um. The ring's Metal1 is kept under 0.3 um wide on purpose. A 0.50 um ring would count as wide metal and leave only four tracks at some positions.
