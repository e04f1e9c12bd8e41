# The APD gate in a row

This study settles lup_apd_buf_x1 as a row cell, on schematics: where Q2's pull-down current returns, how MN2 stays within its limits, and how many buffers one bias cell can feed. The APD study chose a stage that returns Q2 to VR, a level made by lup_bias_vcs. In a row every Q2 pulse then flows back through the VR strap and the regulator (design review, finding 28), and MN2, with its source on VR and its bulk on VSS, is over the MOS limit (finding 27). The stage chosen here returns Q2 into VEE instead, so no second low-impedance supply is needed, and MN2 sits on VEE.

## The chosen stage: vee_return

The tree, the tail, the loads, the level shift and the kick are those of the APD study. Q2 now sits on VEE, under a cascode QC and a diode QE, so that three devices share Z's high level (up to 2.76 V at fast, 125 C, 3.465 V) and none comes near 1.4 V. Q2's base B is one VBE above VEE, low enough for an NMOS with its bulk on VSS. Devices are named for output Z; Z_N has the same devices with an N suffix.

| device | kit device, size | role |
|---|---|---|
| QC | npn13G2 Nx=2 | cascode from Z to CZ, base on CB |
| QE | npn13G2 Nx=2, diode | from CZ to X, takes one VBE of Z's high level |
| RB | rppd 0.5 x 36 um | bleed from CZ to VEE, about 0.1 mA, so that QC conducts when the kick comes |
| Q2 | npn13G2 Nx=4 | pull-down from X to VEE |
| QD | npn13G2 Nx=1, diode | Q2's mirror diode at B |
| QCL | npn13G2 Nx=1 | follower from REF that holds B from below; its collector is the opposite output's CZN |
| QK, RK, CC | npn13G2 Nx=2, rppd 0.5 x 1 um, cap_cmim 6 x 6 um | the kick from the opposite input, as in the APD study |
| MN2 | sg13_lv_nmos 0.15 / 1 um | trims B once Z is low, drain on B, source on VEE |
| RF, RG | rhigh 0.5 x 84 um and 0.5 x 60 um | divider from Z_N to MN2's gate, against VEE |
| RS1, RS2 | rhigh 0.5 x 33 um and 0.5 x 27.5 um, shared | feed of the reference stack from VCC, tapped at CB |
| QS1, QS2 | npn13G2 Nx=1, diodes, shared | the two-VBE reference REF |
| CB | cap_cmim 5 x 5 um, shared | holds CB through the cascodes' base current at each edge |

Q2's standby is set inside the cell. REF, two VBEs at the stack's current, equals VBE(QCL) + VBE(QD), so QD carries about the stack's current and Q2 four times that. The stack's current is (VCC - 2 VBE) over rhigh, which rises with temperature, so Q2's standby runs from 8.9 uA (slow, -40 C, 3.135 V, low state) to 55 uA (fast, 125 C, 3.465 V), by `study/apd/sweep.py --extremes` on `benches/apd_buf.sp`: wider than the 20 to 40 uA of the VR stage, and still under the 150 uA row. CB is a fixed share of VCC - 2 VBE, which keeps QC and Q2 each between about 0.4 and 1.3 V at every point. VBB would not do: it leaves Q2 about 1.33 V at fast, 125 C, 3.465 V and near saturation at slow, -40 C, 3.135 V. QCL takes its collector current from the opposite cascode node, because from VCC its VCE would pass 1.4 V. Its refill after each falling kick then helps the opposite output down.

The Letter's structure stays ("New ECL gate in BiFET process", Circuit operation): the tree, the controlled source (QK and CC into the mirror QD and Q2), RF into MN2's gate, Q1 as the pull-up and Q2 as the pull-down. MN2 lowers Q2's low-state current by 6 to 22 % (15 % at tt), from the same run's Q2 currents in the two states.

On one cell driven by lup_ecl_buf_x1, the stage meets every locked APD row and every own row at every point but the single-ended fall over rise (table vee_return in `doc/apd_study.md`). Its thinnest margins there are the supply ratio, 0.744 at slow against 0.75, and the single-ended clock delay ratio, 0.962 at slow against 1. Its largest VCE there is 1.353 V (slow, -40 C, 3.465 V), and its largest MOS stress 0.962 (fast, 125 C, 3.465 V), which is the tail's, as in the reference. Driven by another lup_apd_buf_x1, Q1's VCE exceeds 1.4 V at -40 C and 3.465 V into 20 fF, so the cell misses apd_vce.

In a row nothing of the stage is shared but the bias straps and the supplies. Its fall over rise stays at 1.13 to 1.16 from one cell to sixteen, and Q2's standby does not move. One bias cell in the middle of its row feeds eight buffers, four on each side, with the template's 0.20 um VBB and VCAS straps: there the farthest cell's VBB error is -15.8 mV against 20 mV. With VBB and VCAS also tapped from Metal4 every 40.32 um, sixteen cells on one side meet every figure at every point. The cost is area: 26 npn13G2 and about 2930 um2 by count, against 1100 um2.

The stage was chosen over the VR grid for three reasons. It needs no second low-impedance supply and no decoupling, where the VR grid needed 1.5 pF of MIM over every cell and 20 pF at the bias cell to reach eight cells. Its MN2 is a plain NMOS within its limits. And its count is set by the bias straps, which Metal4 taps can lift, not by a shared return whose every pulse adds up.

## The row bench

`study/row/row.sp` holds the stimulus, the bias stand-in and the figures, and `study/row/row.py` puts N cells under its `* ROW` line for each count and point: each cell with its own lup_ecl_buf_x1 driver on ideal bias, 100 fF on each output, every driver fed from one source, so every cell falls on the same edge. The farthest cell is `xdut`, and every figure is taken there. The deck states its count in `.param cells=N`, and a deck without a readable count is refused with its name.

| item | model |
|---|---|
| bias cell | the stand-in of `benches/bias_ideal.inc`, at the left end of the row on the row's own VCC and VEE straps; VR behind `r_reg` with `c_dec` to VEE |
| cell pitch | the candidate's length from the area count (`study/row/area.py`), each cell tied to the straps at its middle |
| straps | widths from `lef/lup_fill_8.lef` (written by lupgen): VR 1.0 um, VCS, VBB and VCAS 0.20 um, VCC and VEE 2.10 um shared with the flipped row, so this row gets half |
| Metal3 | 88, 103 and 73 mOhm/sq at tt, slow and fast, with a line width delta of -16, -56 and +24 nm and a TC1 of 3500 ppm/K from 27 C (SG13G2 Process Specification, section 2.13) |
| Metal4 taps | every 40.32 um, `r_tap` = 0.43 ohm (21 Via3 cuts at the kit's 9 ohm), twice that on VCC and VEE, which the flipped row loads too |
| VR grid | the taps join a node that returns to the regulator through `r_grid` = 0.1 ohm; `c_cell` of MIM from VR to VEE in each cell |
| points | the 15 points of the locked APD rows: every corner, and each at -40 C and 125 C with 3.135 V and 3.465 V |

The figures are fall over rise into 100 fF, Q2's static current in both states, the peak over static current, the swing, the tail current, VR against the stand-in's ideal level (static and its largest excursion during the edges), the drop of VBB and VCAS from the bias cell, VBB against the farthest cell's output midpoint, VEE at the farthest cell against the bias cell's, and the largest VCE and MOS stress of the farthest cell. A table gives, for each count, the worst value over all points; bold misses its bound.

Its strap resistances equal the sheet resistance times the squares at three corners (`tests/test_row.py`, `StrapResistance`), and VBB's drop at one cell equals the cell's base current times its strap within 25 % (`SingleCell`). With one cell at tt the row gives 0.974 and 0.976 of the single-cell bench's fall over rise, outside the 2 % that `SingleCell` asks (`miss:row_single_cell`). The cell's own supply and bias straps take about 1.7 % of that, and about 1.0 % remains with every strap at 1 uohm, where the row's rise is 0.17 ps slower; that part is not traced yet.

The tables are made by `python3 row.py --only NAME --doc ../../doc/row_study.md --jobs 3`, run in `study/row/` with PDK_ROOT set, at the commit that adds this study.

## Candidates

Two returns were run, each in two forms. The single-cell tables of both stages are in `doc/apd_study.md` (round 5).

| candidate | Q2's return | decoupling | bias taps | largest count met | binds |
|---|---|---|---|---|---|
| vr_grid | VR, a grid net on Metal4 taps, regulator of 2 ohm | 1.5 pF of MIM over each cell | VBB and VCAS | 4 | fall over rise |
| vr_grid_decap | as vr_grid | as vr_grid, and 20 pF at the bias cell | VBB and VCAS | 8 | fall over rise |
| vee_return | VEE, through QC and QE | none beyond the cell's own 5 x 5 um CB | none | 4 | VBB's error |
| vee_return_taps | as vee_return | as vee_return | VBB and VCAS | 16, the largest run | nothing within 16 |

### vr_grid

The APD study's stage with MN2 and MN2N in one isolated p-well on VR (`study/row/vr_grid.spice`): an isolbox of 4 x 6 um with its NWell on VCC, so that each MOS has its bulk on its source. With its bulk no longer 1.2 to 1.9 V below its source MN2 is much stronger, and at the study's 0.5 / 0.25 um it cut Q2's low-state current to 2.9 uA at fast (`sweep.py` on `benches/apd_buf.sp` with `--param mn2_l=0.25e-6`); at 2 um of length, which the tables use, it trims less. VR runs on its 1.0 um strap, tapped every 40.32 um to a grid that returns to a regulator of 2 ohm. Each cell carries 1.5 pF of MIM from VR to VEE over its own area, which fits in its footprint. VBB and VCAS are tapped from Metal4 as well. Without those taps VCAS falls along its strap while VR, made from VCAS at the bias cell, does not, so Q2's standby falls at the far cells (finding 30).

Fall over rise grows with every cell that shares the regulator, because Q2's pulses of all cells reach the grid and the regulator on the same edge: VR at the farthest cell moves by up to 21 mV at sixteen cells. Four cells hold 1.3.

<!-- vr_grid: table from study/row/row.py: begin -->

Netlist `study/row/vr_grid.spice`, cells 227.9 um long, row parameters: r_reg = 2, c_dec = 1f, c_cell = 1.5p; Metal4 taps on VCC and VEE, VR, VBB and VCAS. Largest count met at the farthest cell at every point run: 4.

| cells | fall_rise_ratio | q2_static_ua | pulldown_ratio | swing_mv | itail_ua | vr_error_mv | vr_bump_mv | vbb_drop_mv | vcas_drop_mv | vbb_error_mv | vee_diff_mv | vce_max_v | mos_stress | worst fall over rise at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.234 | 36.62 | 20.84 | 292.6 | 1082 | 0.3049 | 4.806 | -0.02958 | -0.03036 | -13.14 | 0.5866 | 1.291 | 0.9594 | fast +125 C 3.135 V |
| 2 | 1.244 | 36.48 | 20.81 | 292.3 | 1080 | 0.5536 | 7.893 | -0.04968 | -0.05098 | -13.11 | 1.299 | 1.288 | 0.9591 | fast +125 C 3.465 V |
| 4 | 1.284 | 36.31 | 20.82 | 292.7 | 1082 | 0.9057 | 11.33 | -0.03461 | -0.03551 | -13.1 | 0.5876 | 1.291 | 0.9597 | fast +125 C 3.465 V |
| 8 | **1.319** | 35.9 | 20.86 | 292.7 | 1082 | 1.708 | 15.75 | -0.04763 | -0.04887 | -13.03 | 0.8485 | 1.292 | 0.9597 | fast +125 C 3.465 V |
| 16 | **1.351** | 35.15 | 21.11 | 292.8 | 1083 | 3.2 | 20.76 | -0.04761 | -0.04883 | -12.94 | -0.5661 | 1.293 | 0.9596 | fast +125 C 3.465 V |

<!-- vr_grid: table from study/row/row.py: end -->

### vr_grid_decap

As vr_grid, with 20 pF of MIM on VR at the bias cell: 13,300 um2 in decap fillers or the bias cell, 1,670 um2 for each of eight cells, more than the cell itself. Eight cells then hold 1.3 (1.287), sixteen do not (1.32).

<!-- vr_grid_decap: table from study/row/row.py: begin -->

Netlist `study/row/vr_grid.spice`, cells 227.9 um long, row parameters: r_reg = 2, c_dec = 20p, c_cell = 1.5p; Metal4 taps on VCC and VEE, VR, VBB and VCAS. Largest count met at the farthest cell at every point run: 8.

| cells | fall_rise_ratio | q2_static_ua | pulldown_ratio | swing_mv | itail_ua | vr_error_mv | vr_bump_mv | vbb_drop_mv | vcas_drop_mv | vbb_error_mv | vee_diff_mv | vce_max_v | mos_stress | worst fall over rise at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.225 | 36.62 | 21.02 | 292.6 | 1082 | 0.3049 | 2.783 | -0.02958 | -0.03036 | -13.14 | 0.5866 | 1.291 | 0.9594 | fast +125 C 3.135 V |
| 2 | 1.227 | 36.48 | 21.08 | 292.3 | 1080 | 0.5536 | 4.522 | -0.04968 | -0.05098 | -13.11 | 1.299 | 1.288 | 0.9591 | fast +125 C 3.465 V |
| 4 | 1.257 | 36.31 | 21.2 | 292.7 | 1082 | 0.9057 | 6.473 | -0.03461 | -0.03551 | -13.1 | 0.5876 | 1.291 | 0.9596 | fast +125 C 3.465 V |
| 8 | 1.287 | 35.9 | 21.27 | 292.7 | 1082 | 1.708 | 10.42 | -0.04763 | -0.04887 | -13.03 | 0.8485 | 1.292 | 0.9597 | fast +125 C 3.465 V |
| 16 | **1.32** | 35.15 | 21.49 | 292.8 | 1083 | 3.2 | 16.09 | -0.04761 | -0.04883 | -12.94 | -0.5661 | 1.293 | 0.9596 | fast +125 C 3.465 V |

<!-- vr_grid_decap: table from study/row/row.py: end -->

### vee_return

The chosen stage, with the bias cell at one end of the row and no taps on the bias straps. Nothing returns through VR, so fall over rise stays at 1.14 to 1.16 for every count, and Q2's standby, set inside each cell, does not move. What limits the count is the base current of the tree's cascodes on the 0.20 um VBB and VCAS straps: up to 5.0 uA a cell (slow, 125 C), over 290 um cells, drops 11 mV at the farthest of four cells and 45 mV at the farthest of eight. VBB's error at the farthest cell then reaches -15.8 mV at four cells and -46.6 mV at eight, against 20 mV. VCAS falls as much, within the 66 mV of `bias_vcas_low` at eight cells but not at sixteen (183 mV). With the bias cell in the middle of its row each side holds half the cells, so one bias cell serves eight cells, four on each side.

<!-- vee_return: table from study/row/row.py: begin -->

Netlist `study/row/vee_return.spice`, cells 290.5 um long, row parameters: the deck's defaults; Metal4 taps on VCC and VEE. Largest count met at the farthest cell at every point run: 4.

| cells | fall_rise_ratio | q2_static_ua | pulldown_ratio | swing_mv | itail_ua | vr_error_mv | vr_bump_mv | vbb_drop_mv | vcas_drop_mv | vbb_error_mv | vee_diff_mv | vce_max_v | mos_stress | worst fall over rise at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.143 | 54.85 | 17.21 | 294.9 | 1079 | 7.602e-09 | 0.00537 | -0.7012 | -0.7088 | 14.54 | 1.475 | 1.315 | 0.9595 | slow |
| 2 | 1.157 | 54.87 | 17.58 | 295.3 | 1081 | 2.793e-08 | 0.03101 | -2.811 | -2.841 | -14.58 | 0.8389 | 1.358 | 0.9594 | slow |
| 4 | 1.14 | 54.87 | 17.53 | 295.2 | 1080 | 1.393e-07 | 0.2162 | -11.26 | -11.39 | -15.84 | 0.9642 | 1.358 | 0.9617 | slow |
| 8 | 1.147 | 54.91 | 17 | 295.8 | 1083 | 1.399e-06 | 1.169 | -45.01 | -45.6 | **-46.6** | -0.4251 | 1.329 | 0.9606 | slow |
| 16 | 1.147 | 54.86 | 16.94 | 294.5 | 1079 | 7.466e-06 | 4.869 | -179.8 | -183.3 | **-175.8** | 1.433 | 1.366 | 0.9609 | slow |

<!-- vee_return: table from study/row/row.py: end -->

### vee_return_taps

As vee_return, with VBB and VCAS tapped from Metal4 every 40.32 um like VCC and VEE.

Every figure at the farthest cell then stays where it is for one cell: the strap drops stay under 0.05 mV, VBB's error within -14.4 to +14.6 mV, and fall over rise at 1.13 to 1.15. VR is not connected in this stage, and the few mV that the table shows on it are the bias cell's own VEE moving under the row's supply current.

<!-- vee_return_taps: table from study/row/row.py: begin -->

Netlist `study/row/vee_return.spice`, cells 290.5 um long, row parameters: the deck's defaults; Metal4 taps on VCC and VEE, VBB and VCAS. Largest count met at the farthest cell at every point run: 16.

| cells | fall_rise_ratio | q2_static_ua | pulldown_ratio | swing_mv | itail_ua | vr_error_mv | vr_bump_mv | vbb_drop_mv | vcas_drop_mv | vbb_error_mv | vee_diff_mv | vce_max_v | mos_stress | worst fall over rise at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.13 | 54.85 | 17.15 | 294.9 | 1079 | 7.601e-09 | 0.005847 | -0.04773 | -0.04825 | 14.63 | 1.475 | 1.297 | 0.9595 | slow |
| 2 | 1.134 | 54.87 | 17.33 | 295.3 | 1081 | 2.791e-08 | 0.03185 | -0.03183 | -0.03218 | 14.48 | 0.8389 | 1.297 | 0.9594 | slow |
| 4 | 1.143 | 54.87 | 17.42 | 295.2 | 1080 | 1.392e-07 | 0.2229 | -0.03456 | -0.03493 | 14.51 | 0.9642 | 1.297 | 0.9599 | slow |
| 8 | 1.151 | 54.91 | 17.52 | 295.8 | 1083 | 1.44e-06 | 1.23 | -0.008864 | -0.00896 | 14.22 | -0.4251 | 1.299 | 0.9597 | slow |
| 16 | 1.149 | 54.86 | 17.5 | 294.5 | 1079 | 8.209e-06 | 4.818 | -0.04389 | -0.04436 | -14.37 | 1.433 | 1.297 | 0.9599 | slow |

<!-- vee_return_taps: table from study/row/row.py: end -->

## MN2

MN2 is the only MOS of the stage, and the only one whose bulk could not follow the kit's substrate.

| candidate | MN2's terminals | largest of its six pairs | how it holds |
|---|---|---|---|
| clamp_fast (APD study) | drain B, source VR, bulk VSS | 2.62 V (VDB, fast, 125 C, 3.465 V) | it does not: over 1.32 V at every point |
| vr_grid | drain B, source and bulk VR, in an isolbox on VCC | under the tail's 1.27 V at every point | the kit's isolated p-well, whose two junctions stay reverse-biased by 1.56 V or more at every point (`iso_forward_v` of `benches/apd_buf.sp`, -1.96 to -1.56 V) |
| vee_return | drain B, source and bulk VEE and VSS | under the tail's 1.27 V at every point | B is one VBE above VEE and the gate is 0.42 of Z_N |

The isolated p-well was run on schematics only. It was not drawn, so signoff's LVS and the kit's DRC of an isolbox beside an npn13G2 column remain untried; signoff extracts such a cell with the kit's KLayout deck rather than Magic, which would also bring an extracted netlist of our own. The chosen stage needs neither.

## Cells per bias cell

The chosen stage draws nothing from VR. What it needs from lup_bias_vcs is VCS, VCAS and VBB, and the counts in the table below are for a bias cell in the middle of its cells, from the row bench's one-sided counts.

| bound | limit | binds at |
|---|---|---|
| VBB's error at the farthest cell | +-20 mV | four cells a side without taps on VBB and VCAS (-15.8 mV at four, -46.6 mV at eight) |
| VCAS low at the farthest cell | 66 mV | eight cells a side without taps |
| VEE at the farthest cell against the bias cell's | 2 mV (finding 29) | under 1.5 mV at every count, with VEE tapped every 40.32 um |
| fall over rise | 1.3 | not reached: 1.16 at sixteen cells |

So one bias cell feeds eight buffers, four on each side, with the straps as the template draws them. More cells need VBB and VCAS on Metal4 taps (vee_return_taps).

## Area

Counted by `study/row/area.py`: each npn13G2 at its PCell width less the 0.90 um tie side shared with its neighbour, and every other device by its body and heads with 0.5 um around it, over the 7.11 um of an HBT column's height, scaled so that the reference's tail MOS and resistors come out at the 34.8 um of row that lup_ecl_buf_x1 draws them in. The count gives 1164 um2 for the reference, which is drawn at 1190 um2.

| candidate | npn13G2 | row length | area | MIM |
|---|---|---|---|---|
| clamp_fast (APD study) | 20 | 223.8 um | 2255 um2 | 90 um2 |
| vr_grid | 20 | 227.9 um | 2297 um2, the 1.5 pF of decoupling over the cell included | 1090 um2 |
| vr_grid_decap | 20 | 227.9 um | 2297 um2 and 1670 um2 of decoupling at the bias cell for each of eight cells | 14,400 um2 in all for eight cells |
| vee_return | 26 | 290.5 um | 2928 um2 | 142 um2 |

Every candidate is about twice the 1100 um2 budget, and the chosen one is the largest (`miss:apd_area_budget`). In vee_return the passives take 117.5 um of the 290.5 um row, and the rhigh dividers (RF, RG, RS1 and RS2) half of that. The APD study's count of 1300 um2 counted the HBT columns only.

## Limits of this study

- Bias is the ideal stand-in of `benches/bias_ideal.inc`; only its outputs' place, the straps and, for VR, the regulator's resistance and decoupling are modelled.
- The supply ratio and the delay ratios, which compare against lup_ecl_buf_x1, were run on one cell only.
- The cells are not drawn: their lengths are counts, and no layout parasitics are in the runs.
- The straps' inductance, the Metal4 grid's own resistance and the package are not modelled.
- VR's excursion, VEE's difference and the strap drops were compared with a hand calculation only for VBB's drop at one cell (`tests/test_row.py`).
