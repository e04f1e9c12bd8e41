# APD study

The active-pull-down buffer lup_apd_buf_x1 is settled here at schematic level, together with its reference lup_ecl_buf_x1, the level that Q2 returns to and what lup_bias_vcs must deliver. Every figure below comes from the kit's models in ngspice, at the three corners and at the four combinations of -40 C and 125 C with 3.135 V and 3.465 V at each, with both buffers driven by a copy of lup_ecl_buf_x1, which is itself fed by an ideal step of +-150 mV around VBB with 20 ps edges. Bias comes from `benches/bias_ideal.inc`, ideal sources around replicas of the cells' own devices, until lup_bias_vcs exists.

The row study (`doc/row_study.md`) later moved Q2's return into VEE, because in a row every pulse of the stage below returns through VR to the bias cell. lup_apd_buf_x1 now holds the row study's stage, vee_return. The stage described next, clamp_fast, is the one this study chose, and its netlist is kept in `study/apd/clamp_fast.spice`.

## The study's output stage

Both buffers share one tree: level-shift followers with diode-connected collector loads, the input pair, a cascode pair on VBB, a cascode pair on VCAS, 330 ohm rppd loads and a 1 mA sg13_lv_nmos tail. The APD buffer replaces each resistor-pulled follower with the stage below. Devices are named for output Z; output Z_N has the same devices with an N suffix and the load nodes swapped.

| device | kit device, size | role |
|---|---|---|
| Q1 | npn13G2 Nx=1 | pull-up follower on the load node LP |
| RC | rppd 2 x 0.6 um, 113 ohm | Q1's collector resistor; at the 2 to 3 mA that Q1 carries while Q2's pulse outlasts a fall into 20 fF it keeps Q1's VCE under 1.4 V when lup_ecl_buf_x1 drives the stage |
| RB | rppd 0.5 x 46 um, 24 kohm | bleed to VEE, about 0.1 mA at VOL |
| Q2 | npn13G2 Nx=4 | active pull-down from Z to VR |
| QD | npn13G2 Nx=1, diode | Q2's mirror diode at node B |
| QCL | npn13G2 Nx=1 | follower from VCAS that holds B from below |
| QK | npn13G2 Nx=2 | a second level-shift follower on the opposite input A_N, emitter K, collector on the level shift's diode |
| RK | rppd 0.5 x 1 um, about 660 ohm | from K to the level-shift node SAN |
| CC | cap_cmim 5.5 x 5.5 um, about 50 fF | couples K to B |
| MN2 | sg13_lv_nmos 0.5 / 0.25 um | trims B once Z is low |
| RF, RG | rhigh 0.5 x 42 um and 0.5 x 63 um | feedback divider from Z_N to MN2's gate, against VR |

In either steady state QCL and QD form a translinear loop with the two replica diodes that make VR = VCAS - 2 VBE in the bias cell, so QD carries the bias cell's reference current and Q2 four times that: about 20 to 40 uA in the high state over all points. When A_N rises, Z must fall. QK lifts K with the input, one stage ahead of the load nodes, and CC kicks B up, so Q2 sinks a pulse of 1.0 to 1.8 mA and pulls Z down as the tree turns Q1 off. RK holds CC's charge off SAN until the input pair has switched, so the kick does not slow the tree. The kick's charge drains through QD within tens of picoseconds, which ends Q2's pulse without any feedback. When A_N falls, K follows SAN down, pulled by the level shift's own bleed, so CC is reset on every edge at no extra current; the falling kick takes B below its standby level, Q2 is cut off during the rise, and QCL refills B at once. MN2, gated through RF from Z_N, turns on once Z has been low for about RF times its gate capacitance and lowers Q2's low-state current by 6 % at slow to 58 % at fast (25 % at tt), the Letter's reduced-current mode after a transition.

The stage keeps the structure of the Letter ("New ECL gate in BiFET process", Circuit operation): the ECL tree, a controlled current source (CC and QK, fed by the tree's opposite phase, into the mirror QD and Q2), its delayed feedback (RF into MN2's gate), Q1 as the pull-up and Q2 as the pull-down. Two things differ. The source is AC-coupled, because no MOS in this process switches on a 0.3 V swing with its source near 2 V (design review, findings 2 and 3). And the feedback sets the low-state current rather than the end of the pulse, because the kick's charge ends the pulse by itself.

Four choices make it hold at every corner and under a clock:
- VR tracks VCAS less two VBEs, so Q2's standby follows the bias cell's reference current, not the absolute levels. With that current proportional to absolute temperature, the kick gains enough at 125 C (fall over rise at most 1.22) without overdriving at -40 C.
- RC in Q1's collector. Without it (rounds 2 and 3), Q1's VCE reached 1.404 to 1.413 V at -40 C, 3.465 V and slow, during the crowbar after a fall into 20 fF.
- The kick comes from the input's level shift, whose bleed resets CC on every edge. Driven from a follower on the load node with its own pull-down (round 3), CC took about 1 ns to reset, and under a 1 GHz clock the fall into 100 fF slowed to 39 to 87 ps.
- RK between QK and the level-shift node. With CC on the level-shift node itself, its charge slowed the input pair's switching and the rise by 6 to 8 ps (round 4, first step).

## The reference buffer

| item | value | reason |
|---|---|---|
| VCAS | VCC - 0.37 V | the off cascode reaches 1.333 V at -40 C, 3.465 V and slow, and moves 0.99 V per V of VCAS |
| level-shift collectors | diode-connected npn13G2 | with a resistor, the follower's cut-off at a falling input took its VCE to 1.71 to 1.89 V |
| tail | sg13_lv_nmos 80 / 0.5 um, 8 fingers, 100 ohm rsil in the source | 906 to 1085 uA over a drain range of about 0.25 to 1.25 V |
| loads | rppd 1 x 1 um, 330 ohm | 300 ohm gave 245 mV single-ended at fast, 125 C, 3.135 V |
| output followers | npn13G2 Nx=4 on rppd 0.5 x 7.92 um | 0.5 mA at VOL, 0.125 mA an emitter |

The reference has twelve npn13G2, two of them Nx=4. At the plan's 5.8 um column pitch that is about 70 um of columns, and with the tail and resistors about 85 um of row, about 860 um2, within the 900 um2 budget. This is a count, not a drawn cell.

## The follower rule

Every output follower runs at 0.125 mA an emitter at VOL, with a floor of 0.09 mA. The reference holds it with Nx=4 at 0.5 mA. The APD stage holds it with Q1 at Nx=1, whose static current is the bleed (about 0.1 mA) plus Q2's standby (8 to 40 uA), at least 94 uA at any point. One VBB then fits both: the vbb_error rows stay within -9.6 to +11.8 mV for the reference and -12.3 to +9.2 mV for the APD buffer over all points, against a VBB made by a replica follower at the reference's density. The APD stage has 20 npn13G2 in all, about 1300 um2 by the same count, over the plan's 1100 um2 budget.

## Candidates

Every candidate keeps the tree and differs only in the output stage. All were run with the same benches and driver.

| candidate | round | Q2's drive | Q2's return | result |
|---|---|---|---|---|
| load_cap | 1 | cap from the opposite load node into a mirror diode, MN2 shunting Q2's base from Z_N | VR = VCC - 1.7 V | too slow with little standby, too costly with much |
| copy_mirror | 1 | a one-fifth copy of the tree's switched current (200 uA on its own VCS tail), steered by MN2 into a PMOS mirror that feeds the mirror diode | VR = VCAS - 2 VBE | static rows met; fall over rise about 6, delay ratio 2.9, supply ratio up to 0.81 |
| vee_cascode | 1 to 3 | as clamp, clamp referred to a local two-VBE stack | VEE through a cascode on VBB and a 2 kohm resistor bypassed by 1.35 pF of MIM | meets every row, with MN2 doing almost nothing and 900 um2 of MIM |
| follower_cap | 2 | cap driven from the follower QK | VR = VCC - 1.7 V | fall over rise 1.298 at slow only with a cap that takes Q1's VCE to 1.404 V at -40 C, 3.465 V |
| clamp | 3 | cap from the follower QK on the opposite load node, Q2's base held from below by QCL on VCAS | VR = VCAS - 2 VBE | meets every row on isolated edges; under a 1 GHz clock the delay ratio is 1.5 to 2.2 |
| clamp_fast | 4 | this study's choice: as clamp, with the kick from a second level-shift follower on the opposite input | VR = VCAS - 2 VBE | meets every row at every point, and the clock delay ratio (0.74 to 0.86), but MN2's bulk is over its limit |
| vr_grid | 5 | as clamp_fast, with MN2 in an isolated p-well on VR | VR = VCAS - 2 VBE | meets every row on one cell; four cells on one regulator |
| vee_return | 5 | as clamp_fast, with Q2's standby set in the cell | VEE, through a cascode and a diode | meets every row on one cell, eight cells a bias cell; the row study's choice |

Round 1 tried the three families that the issue names. copy_mirror is the Letter's source taken literally: a copy pair switches a fifth of the tail current, MN2 (gated through RF from the output) passes it while the output is high, and an sg13_lv_pmos mirror turns it round into Q2's mirror diode. It meets every static row, but the current crosses MN2's common source, the PMOS mirror and Q2's base before Q2 pulls, so at tt Q2 peaks at 0.46 mA about 140 ps after the edge while the output falls on its bleed alone; no sizing in three rounds brought the fall under about 72 ps. load_cap put the coupling cap straight on the opposite load node. With Q2's standby near 0.12 mA it met fall over rise at tt but drew 0.80 of the reference's supply; with a 25 uA standby the supply ratio fell to 0.69 but the rise slowed to 26 ps against the reference's 16 ps, because the cap loaded the tree. vee_cascode asked whether Q2 could work without a new strap. With Q2's emitter on VEE its VCE reached 2.05 V, and a diode return failed the vbb_error and supply rows. A resistor return bypassed by 1.35 pF of MIM met every row (supply ratio 0.7415, delay ratio 0.97, fall over rise 1.22 at slow), but its MIM alone is about 900 um2 a cell, its clamp draws its collector current from the VBB strap, and MN2 changes Q2's standby by only 5 %.

Round 2, follower_cap, moved the cap onto the follower QK, which took the rise back to 19.5 ps at tt. It then met every row but one pair, which no cap size satisfies together: with a 6 x 6 um cap fall over rise reached 1.29 to 1.39 at 125 C, and with 7 x 7 um Q1's VCE reached 1.404 V at -40 C, 3.465 V and slow, while Q1 carried the pulse that outlasted a fall into 20 fF. Underneath was one cause: each rise pulls the kick's charge out of B, and a 10 uA bias takes nanoseconds to put it back, so Q2 came to the next fall with a fraction of its standby, and the kick had to be large to make up for it.

Round 3, clamp, holds B from below with QCL on VCAS against VR = VCAS - 2 VBE, and adds RC and a PTAT reference. It meets every locked APD row and every own row on isolated edges. Under a clock it does not: after each rise K fell back only through its 25 to 32 uA pull-down, so CC (85 fF) took about 1 ns to reset and the next kick started from a partly reset K, with B pulled below its standby. On the seventh cycle of the 1 GHz clock its fall into 100 fF took 39 to 87 ps, 1.5 to 2.2 times the reference's mean delay.

Round 4, clamp_fast, takes the kick from a second follower on the opposite input, whose pull-down returns to that input's level-shift node, so the level shift's bleed resets CC on every edge without new current. With QK at Nx=2 (it carries about 1 mA while it kicks) it meets every row at every point with wider margins than clamp, and its mean delay on the clock is 0.74 to 0.86 of the reference's. It is the choice: it needs no large MIM, its MN2 has a measured role, and it keeps its speed under a clock. It costs the VR strap and a regulator in lup_bias_vcs. At a 5 GHz clock it is still slower than the reference at tt and slow (delay ratio 1.10 and 1.31 into 100 fF, 1.14 and 1.35 into 20 fF), because after each rise QCL refills B only logarithmically and MN2's gate averages Z_N at that rate.

Round 5 is the row study's (`doc/row_study.md`), which gives both stages in full.

No candidate needed a thick-oxide device by apd_mos_stress as it was then taken, over VGS, VGD and VDS only (at most 0.87, set by the tail at fast, 125 C, 3.465 V). The figure now reads all six terminal pairs, and the tables below give it so: every candidate of rounds 1 to 4 misses it at every point, clamp_fast by 1.57 to 1.98, because its MOS sit with their bulk on VSS far below their source (design review, finding 27). The two stages of the row study, round 5, meet it.

## Tables

Each table gives, for one candidate, the worst value of every locked APD row and every own row at each point: the least for a floor, the greatest for a ceiling, and the farthest from the middle for a window. A value in bold misses its row; "no value" is a run that failed. Rows without combinations in the specification are shown at the corners only. The command that makes them is `python3 tables.py --doc ../../doc/apd_study.md --jobs 8`, run in `study/apd/` with PDK_ROOT set; it runs each candidate through `benches/apd_buf.sp` and `benches/apd_vs_ecl.sp` with the stand-in as committed. The two failed runs of copy_mirror (fast, and slow at -40 C and 3.135 V) did not converge to an operating point with this stand-in; they converged with the stand-in of that candidate's own rounds, which gave the same failing rows.

<!-- tables from study/apd/tables.py: begin -->

#### load_cap (round 1)

Netlist `study/apd/load_cap.spice`, parameters of the stand-in and benches: vr_kind = 1, vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 335.4 | 1.265 | 1046 | 27.77 | 31.66 | 1.062 | **2.275** | 0.7051 | **1.084** | **1.978** | **1.897** | 1020 | 320.4 | 8.742 | 1.119 |
| tt -40 C 3.135 V |  | 1.319 | 983.9 | 22.54 | 42.47 | 0.9438 |  |  |  |  | **1.754** | 944.1 | 303.9 | -1.599 | 1.093 |
| tt -40 C 3.465 V |  | 1.338 | 1049 | 22.72 | 46.13 | 0.9539 |  |  |  |  | **2.005** | 1019 | 329 | 8.415 | 1.049 |
| tt +125 C 3.135 V |  | 1.17 | 1054 | 37.05 | 19.28 | 1.188 |  |  |  |  | **1.846** | 1034 | 306.5 | 12.61 | 1.168 |
| tt +125 C 3.465 V |  | 1.18 | 1090 | 37.51 | 20.27 | 1.194 |  |  |  |  | **2.093** | 1074 | 320.7 | 17.3 | 1.161 |
| slow | 353 | 1.194 | 1037 | 30.08 | 22.4 | 1.201 | **2.123** | 0.728 | **1.16** | **2.091** | **1.84** | 1016 | 324.6 | 7.962 | 1.168 |
| slow -40 C 3.135 V |  | 1.339 | 968.3 | 18.16 | 50.7 | 0.9497 |  |  |  |  | **1.759** | 924.8 | 320.7 | -5.687 | 1.07 |
| slow -40 C 3.465 V |  | 1.349 | 1031 | 18.17 | 55.37 | 0.9593 |  |  |  |  | **2.01** | 1000 | 348.1 | 4.905 | 1.044 |
| slow +125 C 3.465 V |  | 1.205 | 1072 | 30.43 | 23.56 | 1.204 |  |  |  |  | **2.087** | 1055 | 339.8 | 12.9 | 1.162 |
| fast | 320 | 1.336 | 1068 | 29.87 | 36.69 | 0.9487 | **2.413** | 0.6877 | **1.032** | **1.667** | **2.001** | 1040 | 309.9 | 11.66 | 1.074 |
| fast -40 C 3.135 V |  | 1.3 | 1002 | 29.39 | 34.03 | 0.9339 |  |  |  |  | **1.749** | 963.3 | 286.3 | 2.043 | 1.136 |
| fast +125 C 3.135 V |  | 1.153 | 1073 | 48.4 | 15.8 | 1.16 |  |  |  |  | **1.85** | 1053 | 286.3 | 16.93 | 1.157 |
| fast +125 C 3.465 V |  | 1.169 | **1109** | 49 | 16.59 | 1.174 |  |  |  |  | **2.096** | 1094 | 299.6 | **21.33** | 1.151 |

#### copy_mirror (round 1)

Netlist `study/apd/copy_mirror.spice`, parameters of the stand-in and benches: vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 338 | 1.233 | 1046 | 34.82 | 13.63 | **5.925** | **2.274** | **0.7822** | **2.84** | **2.863** | **2.149** | 1020 | 324.5 | 1.79 | **6.525** |
| tt -40 C 3.135 V |  | 1.271 | 983.9 | 37.07 | 13.02 | **5.849** |  |  |  |  | **2.007** | 944.1 | 311.4 | -6.406 | **7.375** |
| tt -40 C 3.465 V |  | 1.292 | 1049 | 24.69 | 20.86 | **5.915** |  |  |  |  | **2.257** | 1019 | 331.8 | 1.399 | **6.973** |
| tt +125 C 3.135 V |  | 1.133 | 1054 | 52.17 | 7.919 | **5.829** |  |  |  |  | **2.066** | 1034 | 313.7 | 6.344 | **5.657** |
| tt +125 C 3.465 V |  | 1.153 | 1090 | 49.96 | 8.708 | **5.828** |  |  |  |  | **2.306** | 1074 | 324.7 | 7.98 | **5.542** |
| slow | 355.4 | 1.148 | 1037 | 42.89 | 9.302 | **5.694** | **2.121** | **0.8286** | **2.813** | **2.784** | **2.023** | 1016 | 329.2 | 5.269 | **5.518** |
| slow -40 C 3.135 V |  | 1.293 | 968.3 | 25.14 | 18.91 | **5.682** |  |  |  |  | **1.964** | 924.8 | 325.3 | -8.235 | **6.91** |
| slow -40 C 3.465 V |  | 1.309 | 1031 | 16.04 | 31.53 | **5.764** |  |  |  |  | **2.231** | 1000 | 347.9 | -0.105 | **6.624** |
| slow +125 C 3.465 V |  | 1.164 | 1072 | 40.25 | 10.41 | **5.699** |  |  |  |  | **2.268** | 1055 | 341.1 | 6.566 | **5.419** |
| fast | 322.4 | 1.291 | 1068 | 27.39 | 19.14 | **6.04** | **2.413** | 0.7392 | **2.892** | **2.952** | **2.286** | 1040 | 313.4 | 1.867 | **7.326** |
| fast -40 C 3.135 V |  | 1.256 | 1002 | 40.22 | 12.15 | **5.978** |  |  |  |  | **2.043** | 963.3 | 294.2 | -5.82 | **7.862** |
| fast +125 C 3.135 V |  | 1.119 | 1073 | 56.39 | 7.529 | **5.919** |  |  |  |  | **2.1** | 1053 | 295.2 | 5.087 | **5.767** |
| fast +125 C 3.465 V |  | 1.148 | **1109** | 55.15 | 8.145 | **5.932** |  |  |  |  | **2.339** | 1094 | 305.7 | 6.968 | **5.634** |

#### vee_cascode (rounds 1 to 3)

Netlist `study/apd/vee_cascode.spice`, parameters of the stand-in and benches: none.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 336.2 | 1.264 | 1046 | 76.58 | 30.54 | 0.9465 | **2.275** | 0.7364 | 0.8221 | **1.61** | **1.155** | 1020 | 321.2 | 7.283 | 1.019 |
| tt -40 C 3.135 V |  | 1.303 | 983.9 | 69.95 | 38.97 | 0.8067 |  |  |  |  | **1.15** | 944.1 | 304.8 | -2.489 | 0.9582 |
| tt -40 C 3.465 V |  | 1.338 | 1049 | 79.73 | 39.35 | 0.7998 |  |  |  |  | **1.221** | 1019 | 329.6 | 7.771 | 0.9026 |
| tt +125 C 3.135 V |  | 1.154 | 1054 | 74.88 | 20.62 | 1.185 |  |  |  |  | **1.074** | 1034 | 307.4 | 9.303 | 1.176 |
| tt +125 C 3.465 V |  | 1.288 | 1090 | 84.44 | 20.97 | 1.151 |  |  |  |  | **1.147** | 1074 | 321.4 | 14.7 | 1.13 |
| slow | 354.6 | 1.173 | 1037 | 67.48 | 22.16 | 1.213 | **2.123** | **0.7562** | 0.9497 | **2.236** | **1.072** | 1016 | 326 | 5.369 | 1.186 |
| slow -40 C 3.135 V |  | 1.33 | 968.3 | 64.05 | 41.31 | 0.8411 |  |  |  |  | **1.153** | 924.8 | 321.5 | -6 | 0.9571 |
| slow -40 C 3.465 V |  | 1.351 | 1031 | 72.77 | 41.72 | 0.8325 |  |  |  |  | **1.224** | 1000 | 348.3 | 4.811 | 0.9108 |
| slow +125 C 3.465 V |  | 1.272 | 1072 | 76.13 | 22.51 | 1.174 |  |  |  |  | **1.144** | 1055 | 340.8 | 10.9 | 1.138 |
| fast | 320.3 | 1.336 | 1068 | 87.4 | 37.33 | 0.7646 | **2.413** | 0.7243 | 0.7484 | **1.009** | **1.222** | 1040 | 310.1 | 10.42 | 0.8891 |
| fast -40 C 3.135 V |  | 1.3 | 1002 | 77.25 | 36.59 | 0.7669 |  |  |  |  | **1.152** | 963.3 | 286.8 | 0.6012 | 0.9575 |
| fast +125 C 3.135 V |  | 1.147 | 1073 | 83.82 | 18.9 | 1.151 |  |  |  |  | **1.082** | 1053 | 286.9 | 12.75 | 1.164 |
| fast +125 C 3.465 V |  | 1.293 | **1109** | 94.38 | 19.27 | 1.124 |  |  |  |  | **1.157** | 1094 | 300.1 | 18.01 | 1.117 |

#### follower_cap (round 2)

Netlist `study/apd/follower_cap.spice`, parameters of the stand-in and benches: vr_kind = 1, vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 335.6 | 1.284 | 1046 | 38.86 | 48.84 | 0.9697 | **2.275** | 0.7256 | 0.7666 | **2.343** | **1.9** | 1020 | 321.4 | 8.937 | 1.059 |
| tt -40 C 3.135 V |  | 1.341 | 983.9 | 31.41 | 71.55 | 0.817 |  |  |  |  | **1.776** | 944.1 | 305.6 | -2.53 | 1.015 |
| tt -40 C 3.465 V |  | 1.381 | 1049 | 31.59 | 80.88 | 0.822 |  |  |  |  | **2.03** | 1019 | 331.1 | 8.112 | 0.9682 |
| tt +125 C 3.135 V |  | 1.164 | 1054 | 52.5 | 24.8 | 1.189 |  |  |  |  | **1.848** | 1034 | 307.2 | 14.11 | 1.18 |
| tt +125 C 3.465 V |  | 1.187 | 1090 | 52.96 | 27.32 | 1.178 |  |  |  |  | **2.095** | 1074 | 321.3 | 18.36 | 1.152 |
| slow | 353.5 | 1.195 | 1037 | 42.31 | 28.39 | 1.288 | **2.123** | **0.752** | 0.8916 | **2.488** | **1.842** | 1016 | 327.2 | 9.051 | 1.252 |
| slow -40 C 3.135 V |  | 1.374 | 968.3 | 25.22 | 62.84 | 1.114 |  |  |  |  | **1.782** | 924.8 | 325.6 | -8.272 | 1.278 |
| slow -40 C 3.465 V |  | **1.415** | 1031 | 25.24 | 68.11 | 1.151 |  |  |  |  | **2.037** | 1000 | 352.5 | 4.516 | 1.274 |
| slow +125 C 3.465 V |  | 1.219 | 1072 | 42.66 | 31.28 | 1.266 |  |  |  |  | **2.089** | 1055 | 342.2 | 13.55 | 1.22 |
| fast | 320.2 | 1.346 | 1068 | 41.63 | 67.21 | 0.7679 | **2.413** | 0.7091 | 0.6906 | **1.869** | **2.025** | 1040 | 310.1 | 11.64 | 0.9033 |
| fast -40 C 3.135 V |  | 1.309 | 1002 | 41.2 | 59.54 | 0.7591 |  |  |  |  | **1.771** | 963.3 | 286.5 | 2.256 | 0.9746 |
| fast +125 C 3.135 V |  | 1.147 | 1073 | 69.05 | 20.79 | 1.115 |  |  |  |  | **1.852** | 1053 | 286.8 | 19.08 | 1.127 |
| fast +125 C 3.465 V |  | 1.169 | **1109** | 69.65 | 22.88 | 1.114 |  |  |  |  | **2.099** | 1094 | 300 | **23** | 1.101 |

#### clamp (round 3)

Netlist `study/apd/clamp.spice`, parameters of the stand-in and benches: vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 332.6 | 1.264 | 1046 | 26.95 | 71.15 | 0.9842 | **2.275** | 0.721 | 0.8022 | **2.045** | **1.777** | 1020 | 317.8 | 3.593 | 1.057 |
| tt -40 C 3.135 V |  | 1.297 | 983.9 | 18.66 | 121.1 | 0.8412 |  |  |  |  | **1.585** | 944.1 | 301.2 | -6.577 | 0.9978 |
| tt -40 C 3.465 V |  | 1.338 | 1049 | 20.01 | 130.6 | 0.8395 |  |  |  |  | **1.841** | 1019 | 326.6 | 3.489 | 0.9437 |
| tt +125 C 3.135 V |  | 1.154 | 1054 | 37.11 | 33.92 | 1.219 |  |  |  |  | **1.743** | 1034 | 304.6 | 7.52 | 1.208 |
| tt +125 C 3.465 V |  | 1.18 | 1090 | 37.17 | 37.84 | 1.207 |  |  |  |  | **1.998** | 1074 | 319.3 | 11.93 | 1.182 |
| slow | 351.9 | 1.166 | 1037 | 37.6 | 32.96 | 1.23 | **2.123** | **0.7528** | 0.9068 | **2.231** | **1.736** | 1016 | 323.7 | 5.194 | 1.205 |
| slow -40 C 3.135 V |  | 1.315 | 968.3 | 20.94 | 105.3 | 0.862 |  |  |  |  | **1.583** | 924.8 | 318.3 | -9.788 | 1.003 |
| slow -40 C 3.465 V |  | 1.342 | 1031 | 20.97 | 119.4 | 0.8671 |  |  |  |  | **1.839** | 1000 | 345.8 | 0.9225 | 0.9572 |
| slow +125 C 3.465 V |  | 1.19 | 1072 | 37.43 | 36.76 | 1.218 |  |  |  |  | **1.991** | 1055 | 339.3 | 9.576 | 1.179 |
| fast | 317.9 | 1.336 | 1068 | 16.87 | 160.3 | 0.8187 | **2.413** | 0.701 | 0.7437 | **1.554** | **1.841** | 1040 | 307.8 | 5.914 | 0.9452 |
| fast -40 C 3.135 V |  | 1.3 | 1002 | 14.17 | 160.9 | 0.8306 |  |  |  |  | **1.586** | 963.3 | 284.3 | -3.946 | 1.029 |
| fast +125 C 3.135 V |  | 1.147 | 1073 | 35.72 | 35.35 | 1.209 |  |  |  |  | **1.748** | 1053 | 283.6 | 9.126 | 1.218 |
| fast +125 C 3.465 V |  | 1.169 | **1109** | 36.27 | 39.24 | 1.199 |  |  |  |  | **2.003** | 1094 | 297.5 | 13.54 | 1.187 |

#### clamp_fast (round 4)

Netlist `study/apd/clamp_fast.spice`, parameters of the stand-in and benches: vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 327.5 | 1.218 | 1024 | 27.61 | 39.04 | 0.9049 | 0.1639 | 0.7141 | 0.7331 | 0.7466 | **1.759** | 999.3 | 313.1 | -0.2146 | **7.878** |
| tt -40 C 3.135 V |  | 1.285 | 964.8 | 20.72 | 60.5 | 0.8113 |  |  |  |  | **1.568** | 926.8 | 296.7 | -9.778 | **9.558** |
| tt -40 C 3.465 V |  | 1.289 | 1027 | 20.74 | 67.6 | 0.7997 |  |  |  |  | **1.822** | 999 | 321.4 | -0.205 | **9.203** |
| tt +125 C 3.135 V |  | 1.119 | 1033 | 37.6 | 21.42 | 1.114 |  |  |  |  | **1.728** | 1013 | 300.2 | 3.384 | **6.068** |
| tt +125 C 3.465 V |  | 1.13 | 1067 | 37.39 | 23.64 | 1.112 |  |  |  |  | **1.981** | 1051 | 314.2 | 7.5 | **5.96** |
| slow | 347 | 1.131 | 1018 | 37.74 | 22.63 | 1.03 | 0.2038 | 0.7493 | 0.8185 | 0.8515 | **1.723** | 997 | 319.2 | 1.226 | **6.241** |
| slow -40 C 3.135 V |  | 1.3 | 951.2 | 21.33 | 63.73 | 0.7517 |  |  |  |  | **1.568** | 909.8 | 314.1 | -12.25 | **9.69** |
| slow -40 C 3.465 V |  | 1.313 | 1011 | 21.05 | 71.51 | 0.7459 |  |  |  |  | **1.821** | 982 | 340.6 | -2.516 | **9.45** |
| slow +125 C 3.465 V |  | 1.138 | 1051 | 37.48 | 24.87 | 1.026 |  |  |  |  | **1.976** | 1034 | 334.1 | 5.306 | **6.141** |
| fast | 311.3 | 1.254 | 1044 | 19.49 | 66.45 | 0.897 | 0.1208 | 0.6813 | 0.7218 | 0.7221 | **1.822** | 1017 | 301.6 | 1.869 | **8.898** |
| fast -40 C 3.135 V |  | 1.269 | 979.4 | 18.28 | 60.81 | 0.9235 |  |  |  |  | **1.567** | 943.6 | 278.6 | -7.585 | **9.442** |
| fast +125 C 3.135 V |  | 1.106 | 1048 | 36.9 | 20.16 | 1.221 |  |  |  |  | **1.731** | 1030 | 278.9 | 4.644 | **5.805** |
| fast +125 C 3.465 V |  | 1.104 | 1084 | 36.96 | 22.26 | 1.221 |  |  |  |  | **1.984** | 1069 | 292.3 | 8.809 | **5.689** |

#### vr_grid (round 5)

Netlist `study/row/vr_grid.spice`, parameters of the stand-in and benches: vr_share = 6e-6.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 327.7 | 1.218 | 1024 | 25.05 | 41.94 | 0.9286 | 0.1639 | 0.7119 | 0.7447 | 0.7683 | 0.6243 | 999.3 | 313.2 | -0.8206 | **7.997** |
| tt -40 C 3.135 V |  | 1.284 | 964.8 | 16.88 | 71.26 | 0.8437 |  |  |  |  | 0.6707 | 926.8 | 297.4 | -10.33 | **9.825** |
| tt -40 C 3.465 V |  | 1.288 | 1027 | 17.05 | 79.56 | 0.8244 |  |  |  |  | 0.6737 | 999 | 321.5 | -0.928 | **9.412** |
| tt +125 C 3.135 V |  | 1.119 | 1033 | 36.03 | 22.01 | 1.133 |  |  |  |  | 0.7055 | 1013 | 300.2 | 3.015 | **6.117** |
| tt +125 C 3.465 V |  | 1.13 | 1067 | 35.87 | 24.29 | 1.127 |  |  |  |  | 0.9435 | 1051 | 314 | 6.985 | **5.996** |
| slow | 346.6 | 1.131 | 1018 | 36.79 | 23 | 1.037 | 0.2038 | 0.7482 | 0.8229 | 0.8629 | 0.6812 | 997 | 318.8 | 0.7596 | **6.266** |
| slow -40 C 3.135 V |  | 1.299 | 951.2 | 19.04 | 69.85 | 0.7634 |  |  |  |  | 0.6802 | 909.8 | 314 | -13.01 | **9.877** |
| slow -40 C 3.465 V |  | 1.313 | 1011 | 19.11 | 77.44 | 0.7527 |  |  |  |  | 0.6832 | 982 | 340 | -3.362 | **9.581** |
| slow +125 C 3.465 V |  | 1.138 | 1051 | 36.62 | 25.26 | 1.031 |  |  |  |  | 0.9189 | 1034 | 333.5 | 4.763 | **6.156** |
| fast | 312.1 | 1.253 | 1044 | 14.44 | 85.13 | 0.9514 | 0.1208 | 0.6788 | 0.7466 | 0.7587 | 0.6661 | 1017 | 302.4 | 1.443 | **9.138** |
| fast -40 C 3.135 V |  | 1.268 | 979.4 | 14.24 | 74.11 | 0.9782 |  |  |  |  | 0.6623 | 943.6 | 279.6 | -7.83 | **9.685** |
| fast +125 C 3.135 V |  | 1.106 | 1048 | 34.87 | 20.87 | 1.254 |  |  |  |  | 0.7239 | 1030 | 279.6 | 4.502 | **5.871** |
| fast +125 C 3.465 V |  | 1.104 | 1084 | 34.72 | 23.16 | 1.252 |  |  |  |  | 0.9619 | 1069 | 292.5 | 8.422 | **5.746** |

#### vee_return (round 5)

Netlist `study/row/vee_return.spice`, parameters of the stand-in and benches: none.

| point | apd_swing | apd_vce | apd_tail | apd_q2_static | apd_pulldown_ratio | apd_fall_rise | equal_tail | apd_supply_ratio | apd_delay_ratio | apd_clock_delay_ratio | apd_mos_stress | apd_tail_se | apd_swing_se | apd_vbb_error | apd_fall_rise_se |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 331.2 | 1.224 | 1024 | 21.5 | 49.66 | 0.8795 | 0.1639 | 0.7173 | 0.7244 | 0.7499 | 0.7902 | 999.3 | 316.7 | -0.8971 | **4.05** |
| tt -40 C 3.135 V |  | 1.281 | 964.8 | 13.71 | 85.1 | 0.724 |  |  |  |  | 0.7195 | 926.8 | 300.5 | -9.646 | **4.739** |
| tt -40 C 3.465 V |  | 1.307 | 1027 | 14.77 | 93.12 | 0.7071 |  |  |  |  | 0.8227 | 999 | 324.5 | 0.2025 | **4.301** |
| tt +125 C 3.135 V |  | 1.122 | 1033 | 34.97 | 22.58 | 1.129 |  |  |  |  | 0.7685 | 1013 | 304.1 | 2.991 | **3.483** |
| tt +125 C 3.465 V |  | 1.276 | 1067 | 39.36 | 23.23 | 1.066 |  |  |  |  | 0.9437 | 1051 | 317.7 | 7.958 | **3.272** |
| slow | 350.6 | 1.14 | 1018 | 27.45 | 27.98 | 1.155 | 0.2038 | 0.7439 | 0.8766 | 0.9619 | 0.7669 | 997 | 322.7 | -3.692 | **3.714** |
| slow -40 C 3.135 V |  | 1.328 | 951.2 | 11.94 | 102.3 | 0.7238 |  |  |  |  | 0.7182 | 909.8 | 317.4 | -13.98 | **4.926** |
| slow -40 C 3.465 V |  | 1.353 | 1011 | 12.47 | 114.4 | 0.7085 |  |  |  |  | 0.8215 | 982 | 343.3 | -4.197 | **4.483** |
| slow +125 C 3.465 V |  | 1.301 | 1051 | 30.47 | 29.24 | 1.087 |  |  |  |  | 0.9191 | 1034 | 337.2 | 1.62 | **3.478** |
| fast | 314.8 | 1.263 | 1044 | 19.88 | 67.71 | 0.7064 | 0.1208 | 0.6935 | 0.6496 | 0.652 | 0.8234 | 1017 | 305 | 4.236 | **4.102** |
| fast -40 C 3.135 V |  | 1.259 | 979.4 | 17.81 | 62.93 | 0.7222 |  |  |  |  | 0.7201 | 943.6 | 282.4 | -5.341 | **4.545** |
| fast +125 C 3.135 V |  | 1.105 | 1048 | 48.04 | 17 | 1.08 |  |  |  |  | 0.769 | 1030 | 283.5 | 9.428 | **3.205** |
| fast +125 C 3.465 V |  | 1.253 | 1084 | 54.96 | 17.2 | 1.026 |  |  |  |  | 0.962 | 1069 | 296.3 | 14.44 | **3.02** |

<!-- tables from study/apd/tables.py: end -->

## Q2's return

The APD study returned Q2 to VR = VCAS - 2 VBE of npn13G2 Nx=1 at 7.5 uA x T / 300 K, 1.17 V (slow, -40 C, 3.135 V) to 1.90 V (fast, 125 C, 3.465 V), made in lup_bias_vcs and carried on the template's 1.0 um VR strap. One cell sank 52 to 97 uA from it at rest and 1.0 to 1.8 mA during each fall. In a row those pulses return through the strap to the regulator, and eight cells on one edge would need a regulator under 1 ohm or tens of pF (design review, finding 28). The row study (`doc/row_study.md`) therefore returns Q2 into VEE, through the cascode QC and the diode QE, with its standby set inside the cell. lup_apd_buf_x1 no longer connects to VR, and lup_bias_vcs no longer needs to make it. The cell's whole supply, 1.45 to 2.02 mA over all points, returns through VEE.

## Requirements for lup_bias_vcs

These are for the row study's stage, with the bias cell in the middle of the cells that it feeds.

| output | value | tolerance | load per cell | cells per bias cell |
|---|---|---|---|---|
| VCS | the gate voltage at which a replica tail (sg13_lv_nmos 80 / 0.5 um, 8 fingers, 100 ohm rsil source) carries 1.00 mA with its drain 0.10 V above its gate | +-0.7 % of the current; the cells' own spread over their drain range is -9.4 % to +8.5 % | MOS gates only | bound by VEE's difference, which stays under 1.5 mV against the 2 mV bound (finding 29) at every count run |
| VCAS | VCC - 0.37 V | +-30 mV at the bias cell (locked row); at most 66 mV low at any cell keeps the off cascode under 1.4 V | 0.42 to 4.97 uA of base current, the tree's two cascodes | eight, four on each side: 11.4 mV of strap drop at the farthest of four |
| VBB | the output of a replica follower as in the stand-in: npn13G2 Nx=4 on rppd 0.5 x 7.92 um to VEE, its base on a 330 ohm rppd load carrying 0.5 mA. A follower on a fixed current misses the vbb_error rows at fast, 125 C, 3.465 V, because its current does not follow the cells' follower currents | +-20 mV against each buffer's outputs at the farthest cell (locked rows) | 0.42 to 4.97 uA of base current, the tree's two middle cascodes | eight, four on each side: the farthest of four sees -15.8 mV, of which 11.3 mV is strap drop |

The loads come from `study/apd/bias_load.sp` on the new stage at every point, and the counts from `study/row/row.py` (tables vee_return and vee_return_taps in `doc/row_study.md`). The base current peaks at slow, 125 C, where the 0.20 um straps also have their highest resistance, 279 ohm over one 290 um cell. Four cells on one side drop about 11 mV at the farthest, eight cells 45 mV, so the count is set by VBB's 20 mV, not by Q2. VBB and VCAS on Metal4 taps every 40.32 um, like VCC and VEE, would lift that bound (vee_return_taps).

The VCS tolerance is tight because the tail spends most of its window on its own drain range: the reference's tail runs from 906 uA (single-ended, slow, -40 C, 3.135 V) to 1085 uA (fast, 125 C, 3.465 V). A longer or cascoded tail would widen the margin but needs headroom that the cold, low-supply corner does not have.

## Comparison with the reference

Delay is measured single-ended, at 50 % of each output's own swing from the matching output of the driving copy, which is fed by the ideal step above. The slower of the two outputs is given, and power is the static supply of both states averaged. The two buffers have equal tail currents (equal_tail 0 % at every corner). The rise delays depend on what feeds the copy: behind another lup_ecl_buf_x1, as in a chain of gates, both buffers rise faster than in the table, while their falls move little.

<!-- comparison from study/apd/comparison.py: begin -->

From `signoff run signoff/lupeck.toml` of 2026-12-20, 17:14 UTC, with lup_ecl_buf_x1 on the netlist extracted from its layout and lup_apd_buf_x1 (vee_return) on its schematic, at the commit that adds the row study (`build/signoff/lupeck/spec/values.csv`).

| cell | corner | rise 20 fF | fall 20 fF | mean 20 fF | rise 100 fF | fall 100 fF | mean 100 fF | power |
|---|---|---|---|---|---|---|---|---|
| lup_ecl_buf_x1 | tt | 17.8 ps | 18.5 ps | 17.5 ps | 20.8 ps | 38.8 ps | 29.2 ps | 8.27 mW |
| lup_ecl_buf_x1 | slow | 20.8 ps | 23.9 ps | 21.8 ps | 25.3 ps | 47.7 ps | 36.0 ps | 7.24 mW |
| lup_ecl_buf_x1 | fast | 16.0 ps | 14.4 ps | 14.3 ps | 18.1 ps | 31.4 ps | 24.0 ps | 9.60 mW |
| lup_apd_buf_x1 | tt | 16.1 ps | 9.0 ps | 12.4 ps | 21.3 ps | 16.7 ps | 19.0 ps | 5.55 mW |
| lup_apd_buf_x1 | slow | 19.7 ps | 14.3 ps | 17.0 ps | 27.3 ps | 29.3 ps | 28.3 ps | 5.03 mW |
| lup_apd_buf_x1 | fast | 14.3 ps | 6.9 ps | 10.1 ps | 18.1 ps | 10.3 ps | 14.0 ps | 6.30 mW |

<!-- comparison from study/apd/comparison.py: end -->

Against the plan's goals: the reference is far under sg13g2_buf_16 (64 ps into 20 fF and 79 ps into 100 fF in the kit's typical Liberty), and the APD buffer misses its 10 ps into 20 fF at every corner. With both on their schematics (table vee_return), the APD buffer's mean single-ended delay into 100 fF is 0.65 to 0.88 of the reference's on isolated edges and 0.65 to 0.96 on the clock, and its 1 GHz average supply 0.69 to 0.74 of it. The reference's single-ended mean is dominated by its resistor-pulled fall, which a differential receiver does not wait for, because the opposite output's rise makes the crossing. Between differential crossings, which is what such a receiver sees, the APD buffer is slower than the reference at slow into 100 fF, on isolated edges and on the 1 GHz clock. The Letter's figures, 101 ps against 166 ps at 2 mW and 0.3 pF in another process, are context only.

## Limits of this study

- Bias is ideal. Every row must be run again on lup_bias_vcs at its full load; the row study adds the straps.
- Driven by another lup_apd_buf_x1 rather than lup_ecl_buf_x1, lup_apd_buf_x1 misses apd_vce: Q1's VCE exceeds 1.4 V at -40 C and 3.465 V into 20 fF. clamp_fast was not run that way.
- Driven single-ended, the stage has no kick and falls on its bleed: fall over rise 5.7 to 9.7 into 100 fF for clamp_fast and 3.0 to 4.9 for vee_return (own row apd_fall_rise_se, missed). APD cells must be driven differentially until a stage meets that row.
- The kick needs the opposite input to move with the output's fall. A latch, XOR or TDC tap does not have that, so those cells need their own study.
- No mismatch, layout parasitics or the MIM's bottom plate were simulated.
- The locked delay rows use isolated edges 3 ns apart; the own row apd_clock_delay_ratio adds the seventh cycle of the 1 GHz clock. Above 1 GHz the stage was run only at 5 GHz (`study/apd/clock_delay_5ghz.sp`), where it is slower than the reference.
