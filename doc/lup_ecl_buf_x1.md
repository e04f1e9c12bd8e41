# lup_ecl_buf_x1 layout

The reference buffer is 246 sites wide (118.08 um) and draws the schematic device for device, with RT, RF and RFN as the two segments that the schematic also lists. Its twelve HBT columns stand in two mirrored halves of 41.25 um, and a block of 34.8 um between them holds the tail MOS and every resistor inside one VSS ring. Every connection is drawn as a strap or via array; at the currents that the bench measures no net of the cell is light enough for lupgen's router (see Current density).

## Floorplan

| x (um) | devices | notes |
|---|---|---|
| 3.60 to 32.60 | QLSD, QLS, QIN, QBB, QCAS at 5.80 um, then QFN (Nx = 4) | columns centred at y = 4.80 um, neighbouring ties share one side |
| 41.42 to 76.20 | RL over RFN, MT with its gate bar GT, RT over RLS and RLSN, RLN over RF | one `ring`; its bottom Metal1 lies on the VSS rail |
| 85.48 to 114.48 | QF (Nx = 4, MY), then QCASN, QBBN, QINN, QLSN, QLSDN at 5.80 um | mirror of the left half |

MT is drawn in R90, so its eight 10 um fingers run along the row and its 7.34 um of diffusion fits between the ring's sides. A via_stack of 20 poly contacts (GT) joins the finger ends on the right, and VCS reaches it from its strap through one Via1 and Via2 below the fingers.

The two ties of each half form one Metal1 net that two straps join to the VSS rail, at the sides shared by QLSD and QLS and by QCAS and QFN (and their mirrors).

## Wiring

| net | path | drawn as |
|---|---|---|
| TAIL | QIN and QINN emitter plates to MT's four drain strips | Metal3 0.80 um centred at y = 4.45 um, a 1.14 um block at MT, Metal2 1.60 um across the strips, four cuts at every level |
| TS | MT's five source strips to RT | Metal2 1.60 um and 0.80 um, four Via1 on each strip and on RT's head |
| MN, MP | input collector to the middle cascode's emitter | four stacked cuts on the collector bar, Metal3 0.80 um at y = 5.93 um |
| CN, CP | middle cascode's collector to the top cascode's emitter | four Via1, Metal2 0.75 um entering the plate from its side |
| LN, LP | top cascode's collector to RL and to the follower's base | four stacked cuts, Metal3 0.85 um to the block, Metal2 0.60 um into the base bar from below |
| Z, Z_N | follower emitter plate to RF and the pin | Metal2 0.60 um, Metal1 0.80 um along the resistor head |
| VCC | followers' collectors, QLSD and QLSDN, RL and RLN | one 5.90 um Metal2 plate per follower with 14 cuts at each level, local taps elsewhere |
| VEE | resistor heads to the VEE strap | Metal2 0.80 to 1.20 um, two to six Via2 |
| SA, SAN, LSC, LSCN | level shift to the input bases and to RLS and RLSN | Metal2 0.30 to 0.35 um, SA and SAN on Metal3 tracks 8 and 7 |
| VBB, VCAS | cascode bases from their straps | Metal2 0.28 um in the gaps between columns |

A base bar's top edge lies 0.235 um under its emitter plate, so Metal2 reaches a base bar from below, or along it with pads that stop 0.21 um short of the plate. Metal2 over a collector bar keeps 0.24 um from the plate, which counts as wide metal.

## Figures

From the CI run of commit f520f12 (`signoff run signoff/lupeck.toml`, extracted netlist). The commits after it changed no geometry.

| figure | value | against |
|---|---|---|
| area | 1190.2 um2 | 900 um2 budget, missed |
| wiring capacitance (signoff's wiring_fF) | 219.9 fF | |
| largest VCE | 1.317 V at slow, -40 C, 3.465 V | 1.4 V |
| largest MOS stress | 0.954 at fast, 125 C, 3.465 V | 1 |
| tail current | 949 to 1082 uA | 900 to 1100 uA |
| pin access | A and A_N 2 points, Z and Z_N 3 points | 2 points |
| current density | 1.164 at fast, -40 C, 3.465 V | 1, missed |

Mean delay into 100 fF, from `signoff sim signoff/lupeck.toml ecl_buf --corner tt,slow` with and without `--schematic` at the same commit (Z and Z_N):

| corner | schematic | extracted |
|---|---|---|
| tt | 25.0 and 25.2 ps | 29.2 and 29.2 ps |
| slow | 30.4 and 30.5 ps | 36.0 and 36.0 ps |

## Current density

`benches/current_density.py` holds every strap, via array and contact row to the bench's peak and average currents at each point. At the edges the collector currents peak at two to three times their averages, so straps and cuts are sized for the peaks: four cuts on every collector bar of the tree, a single wide plate on each follower's collector (the check cannot share current between parallel taps), and two TAIL straps that meet MT's via array only on a wider block.

A routed net's wires are held to the sum of the net's pieces, because the check cannot see which route joins which. The two bases on VBB or on VCAS together peak at 0.5 to 0.7 mA, over the 0.36 mA of a router wire, so these taps are straps as well. The inputs need no wire, because each of the pins A and A_N stands on its base via.

The kit's contact heads of RF and RFN stay over their limit. Those resistors are 0.5 um wide in the schematic and carry 0.62 to 0.67 mA on average at fast, so their bodies are also over the 1.2 mA/um of the Process Specification (section 2.8). The schematic needs wider resistors of the same value (`miss:ecl_rf_width`).
