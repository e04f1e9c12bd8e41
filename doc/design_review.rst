Design review
=============

The plan went through a design review before any cell was drawn. This table keeps each finding with the case that showed it, the fix taken, and the test or run that will hold the fix. Where that test is not built yet, the row of ``signoff/pending`` that keeps it open is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 22 26

   * - no.
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - VCAS cannot come from a follower
     - A follower puts VCAS at most one VBE under VCC, about 2.52 V. The cascode emitters then sit above the latch's data-pair emitters and the pair saturates at every corner.
     - serious
     - VCAS is a resistor drop from VCC in lup_bias_vcs, held by a shunt regulator and decoupled with MIM capacitance.
     - Rows ``bias_vcas`` and ``bias_vcas_low``. Open: ``todo:cell:lup_bias_vcs``, ``lupeck:spec:bias_vcas``, ``lupeck:spec:bias_vcas_low``.
   * - 2
     - the APD control MOS devices do not switch
     - MN1 saw a 0.3 V gate swing against a source near 1.95 V with a 0.56 V threshold, so it conducted in both states. At -40 C and 3.465 V MN2 carried 3.5 uA, so Q2 never turned on.
     - serious
     - No control MOS relies on 0.3 V against a source near 2 V. The APD issue opens with a study of the control circuit at all corners.
     - Rows ``apd_q2_static`` and ``apd_fall_rise``. Open: ``todo:study:apd_control``, ``lupeck:spec:apd_q2_static``, ``lupeck:spec:apd_fall_rise``.
   * - 3
     - Q2's emitter return caps the pull-down
     - The resistor that keeps VCE(Q2) under 1.4 V at VOH limits the pull-down near 1 mA, so a 100 fF fall takes at least 37 ps against 9 ps for the rise.
     - serious
     - Q2 returns to a low-impedance level. The template reserves Metal3 tracks 4 to 6 for its strap, in case the study makes the level in a shared cell.
     - Rows ``apd_pulldown_ratio`` and ``apd_fall_rise``. Open: ``todo:study:apd_control``, ``lupeck:spec:apd_pulldown_ratio``.
   * - 4
     - rails and straps break current density
     - A 0.44 um Metal1 rail carries 0.44 mA while one buffer draws 2 mA, and VEE fed only at row ends dropped the tail current by about 16 % at 125 C.
     - serious
     - VCC and VEE run on 2.10 um Metal3 straps joined to Metal4 stripes every 40.32 um. ``doc/template.md`` gives every strap's capacity and VEE's rise (under 3 mV).
     - The current table of ``doc/template.md``, done. The routed block's power-grid run with electromigration is open: ``todo:block:power_grid_em``.
   * - 5
     - no lupeck output can drive lup_term100
     - With the centre tap only decoupled, an emitter follower cannot sink the DC current of 100 ohm, and the swing falls to about 56 mV.
     - serious
     - lup_term100 terminates off-chip lines only, with its centre tap held at VBB through rhigh.
     - ``benches/term.sp`` measures the differential resistance (``term_rdiff``, met at all corners). The bench from 50 ohm sources into lup_ecl_buf_x1 is open: ``miss:term_into_ecl_buf``.
   * - 6
     - straps break at placement gaps
     - The flow leaves gaps between cells, so every Metal3 strap and VEE opens at the first gap.
     - serious
     - lup_fill cells of 1, 2, 4 and 8 sites carry the rails and straps, and lup_bias_vcs sits at fixed sites.
     - LVS of the routed block with VEE as one net. Open: ``todo:cell:lup_fill``, ``todo:block:routed``, ``lupeck:routed``.
   * - 7
     - the latch cannot leave its HBT columns
     - At 8.40 um only two Metal1 tracks crossed an HBT column once its ring was tied on both sides, and six nets had to leave a four-column group.
     - serious
     - The cell is 10.08 um tall and Metal3 carries signal tracks between the straps.
     - ``study/template_tracks.py`` counts at least five free Metal1 tracks over a column at any height, six at the 4.80 um centre, done. The routed latch is open: ``todo:cell:lup_apd_latch``, ``todo:router:maze``.
   * - 8
     - area budgets below the device count
     - lup_apd_buf_x1's 13 HBT columns alone exceeded its 500 um2 budget at 8.40 um.
     - serious
     - Budgets of 900, 1100 and 1400 um2 from the column count.
     - An area goal lands with each cell. Open with the cells: ``todo:cell:lup_ecl_buf_x1``, ``todo:cell:lup_apd_buf_x1``, ``todo:cell:lup_apd_latch``.
   * - 9
     - corners miss the worst headroom and breakdown
     - The tail node is lowest at -40 C, 3.135 V and wcs, and the cold corner used bcs, which hides the worst VCE at -40 C and 3.465 V.
     - moderate
     - Breakdown and headroom rows run at every combination of -40 C and 125 C with 3.135 V and 3.465 V at each corner.
     - The locked rows carry these combinations. They run once the cells exist: ``lupeck:spec:ecl_vce`` and the other VCE and tail rows.
   * - 10
     - the order of work skipped the characteriser
     - The first step signed off lup_ecl_buf_x1 before the router, the bias fixture or a characteriser existed.
     - moderate
     - The order of work now builds the generator and a passive cell first, then the router, bias, reference buffer, characteriser and the APD cells.
     - None needed.

Second review
-------------

A second reading of the plan raised five more cases. Each was checked with the shortest simulation that could show it, in ``study/review2/`` (``run.sh`` runs them all in about 6 s; the figures below are from its run on 2026-12-19). The decks use the kit's VBIC card, with ideal sources for the tail, pull-downs and bias where the case does not depend on them. The reference deck gives the plan's VBE at 1 mA to within 0.5 mV (0.925, 0.875 and 0.795 V). All five cases hold. None of the parts they concern is built yet, so each rule is written into a specification row of ``signoff/lupeck.toml`` or a ``miss:`` row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 14 26

   * - no.
     - case
     - what the short run showed
     - status
     - rule and open row
   * - 1
     - No row limits MOS voltages, so an APD control gate can be overstressed.
     - A follower with a 0.15 mA pull-down sits at 2.75 to 2.77 V at 125 C and 3.465 V (``mn2_gate_drive.cir``). MN2 with its source near VEE would see that much across its gate oxide, 1.45 V over the 1.32 V of an sg13_lv_nmos.
     - not built yet
     - Rows ``ecl_mos_stress``, ``apd_mos_stress``, ``latch_mos_stress`` and ``bias_mos_stress``: the largest VGS, VGD or VDS of every MOS over its type's limit, at most 1, at every breakdown combination. Open: ``lupeck:spec:*_mos_stress``.
   * - 2
     - Single-ended drive takes the tail node about 150 mV under its budget.
     - At -40 C, 3.135 V, wcs and ss, with followers at 1 mA, the tail node falls from 0.310 V to 0.164 V when the complement is on VBB and the input at VOL, and a 20/0.5 um sg13_lv_nmos tail set for 1 mA drops to 0.839 mA (``tail_headroom.cir``). Leaner followers raise the node, but even at 0.30 V that tail loses 5 % to its output conductance.
     - not built yet
     - The tail is sized for its current at 0.16 V of drain. Rows ``ecl_tail_se``, ``apd_tail_se``, ``latch_tail_se`` and the matching ``*_swing_se`` rows run single-ended at every headroom combination. Open: ``lupeck:spec:*_tail_se``, ``lupeck:spec:*_swing_se``.
   * - 3
     - Q2's pull-down needs a low-impedance return level that nothing provides.
     - The return level must lie between 1.37 V (VOH - 1.4 V at 125 C, 3.465 V) and 1.61 V (VOL less Q2's 0.33 V knee at 0.6 mA, -40 C, 3.135 V), a window of 0.24 V (``q2_return_window.cir``). VEE is far under it, and VBB (2.10 to 2.59 V) and VCAS (2.69 to 3.02 V) far above.
     - answered by the APD study
     - Q2 returns to VR = VCAS - 2 VBE, made by lup_bias_vcs and carried on a 1.0 um Metal3 strap on track 5, where the band was reserved. Every cell has the VR port. The regulator's share is counted in ``apd_supply_ratio``. Open: ``todo:cell:lup_bias_vcs``.
   * - 4
     - One VBB cannot sit at the midpoint of followers run at different currents.
     - At 125 C a follower at 0.15 mA sits 54 mV above one at 0.5 mA, and one at 20 uA sits 130 mV above it. A pair whose input is only 40 mV under its reference steers 70 % of its tail (``follower_level_offset.cir``).
     - not built yet
     - VBB is measured against the settled outputs of every driver cell: rows ``ecl_vbb_error``, ``apd_vbb_error`` and ``latch_vbb_error``. Output followers of all cells run at 0.125 mA an emitter at VOL, with a floor of 0.10 mA (APD study); both buffers' schematics meet their rows. Open until drawn: ``lupeck:spec:*_vbb_error``.
   * - 5
     - The allowed VCAS error exceeds the cascode's breakdown margin.
     - At -40 C, 3.465 V and wcs the cascode reaches 1.394 V as it turns on after a long off time. With VCAS 30 mV low it reaches 1.423 V, over the 1.4 V limit (``cascode_breakdown.cir``). The static off cascode rests near 1.10 V, because its emitter floats up.
     - not built yet
     - Row ``bias_vcas_low`` holds VCAS within 66 mV under its design value, VCC - 0.37 V, at every breakdown combination (finding 12 below). The cell VCE rows run with lup_bias_vcs carrying its full permitted load. Open: ``lupeck:spec:bias_vcas_low``, ``miss:vce_full_bias_load``.

Two results run against the plan's arithmetic and matter beyond these cases. The kit's VBE falls faster with current than kT/q ln(I) predicts (28 mV from 1 mA to 0.5 mA at -40 C), so a level worked out from the 1 mA VBE is off wherever a device runs below 1 mA. And the worst cascode VCE is a transient at turn-on, not the static off state, so the VCE rows need transient benches with sharp edges.

Review of the reordered plan
----------------------------

The second turn of the plan moved the APD study ahead of the router and the bias cell, and let the study set VCAS. A reviewer worked six cases through the plan, the locked specification and the template. The APD study answers them as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - no.
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - a failing APD circuit could be built into the bias cell
     - A candidate with the MOS pair alone feeding Q2's base met every item of a study that asked only for tables, a choice and pending rows, with fall over rise of 3.3 to 4.5.
     - serious
     - The study is done only when its chosen circuit meets the APD rows on the schematic at every corner and combination. The bias cell is drawn after that.
     - The APD study's tables: the chosen stage meets apd_q2_static, apd_pulldown_ratio, apd_fall_rise, apd_vce, apd_tail and apd_mos_stress at every point (``*/schematic`` items of signoff's spec check).
   * - 12
     - VCAS measured against two references
     - The locked bias_vcas row and the own bias_vcas_low row both measured VCAS against VCC - 0.45 V, and at 0.45 V the off cascode moves 0.97 V per V of VCAS, so a 10 mV low VCAS already crossed 1.4 V.
     - serious
     - Both rows measure against the design value, now VCC - 0.37 V. At that value the off cascode reaches 1.333 V (slow, -40 C, 3.465 V) and moves 0.99 V per V, so bias_vcas_low allows 66 mV low.
     - ``study/apd/sweep.py`` on ``benches/ecl_buf.sp`` with the stand-in's ``vcas_drop`` at 0.34, 0.37, 0.40 and 0.43 V. The rows themselves wait for lup_bias_vcs: ``lupeck:spec:bias_vcas``, ``lupeck:spec:bias_vcas_low``.
   * - 13
     - follower density, Q2's static bound and the supply ratio
     - With Nx = 1 followers at one current, Q1 carried about 0.5 mA, 3.3 times the 0.15 mA bound through Q2, or a supply ratio near 1.0 through a bleed.
     - serious
     - One density, 0.125 mA an emitter at VOL with a floor of 0.10 mA. The reference runs Nx = 4 at 0.5 mA; the APD stage runs Q1 at Nx = 1 on a 0.1 mA bleed plus 15 to 40 uA of Q2 standby.
     - Rows ecl_vbb_error and apd_vbb_error on the schematics (-12.3 to +11.8 mV), apd_supply_ratio (0.67 to 0.74).
   * - 14
     - the comparison table had no rows
     - values.csv holds only figures that a row names, and only ratios at 100 fF were named.
     - minor
     - Stretch rows for rise, fall and mean delay at 20 fF and 100 fF and for power, for both buffers.
     - The comparison table of the APD study, made from values.csv of a signoff run.
   * - 15
     - the router fault had no routed wire to land on
     - No cell that signoff judges holds a router-drawn wire, so a track moved below the Metal2 space changes nothing.
     - minor
     - lup_term100's light nets are routed by the router, and the fault moves a track that one of them uses.
     - Open with the router: ``todo:router:maze``, ``todo:fault:router_track_m2``.
   * - 16
     - supply ratio left static or average
     - In an exploratory AC-coupled candidate the ratio was 0.712 static but 0.763 at a 500 MHz toggle.
     - minor
     - The locked row reads as the average supply current with both buffers on one 1 GHz clock.
     - ``benches/apd_vs_ecl.sp`` averages over eight cycles of a 1 GHz clock; the chosen stage gives 0.67 to 0.74.

Review of the APD study
-----------------------

The chosen APD stage changes the architecture (the VR strap, a new bias output, an AC-coupled pull-down drive), so it was given to one reviewer who had only the plan, the locked specification, the template and the APD study. The reviewer rebuilt the stage from the study's device table with ideal bias and tried to break it at the worst corners. The rebuild's absolute fall over rise came out higher than the study's (1.23 against 0.91 at tt), so its figures are changes against its own baseline unless a covering run of ours is named. Findings 18 and 19 were run again on ``benches/apd_buf.sp``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - no.
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - the kick only works in a buffer
     - The kick comes from the opposite input, one stage ahead of the load nodes. In a latch the output moves on the clock edge, and in a divider D changes while the latch holds: a kick with the output held high pulled it 84 mV down at tt (26 % of the swing), and the tree alone took 122 ps to pull 100 fF down.
     - serious
     - lup_apd_latch, lup_pd_xor and lup_tdc_tap get an APD study of their own, with the 20 GHz divider as its acceptance bench, before they are drawn. Until then the buffer's stage is not reused in them.
     - Open: ``miss:apd_kick_latch``, ``todo:cell:lup_apd_latch``.
   * - 18
     - single-ended drive removes the kick
     - With A_N on VBB, QK never moves and Z falls on its 0.1 mA bleed: fall over rise 5.67 to 9.66 into 100 fF and 2.65 to 4.69 into 20 fF over all points (``benches/apd_buf.sp``, single-ended copy). The own single-ended rows checked only tail current and swing.
     - serious
     - Own row ``apd_fall_rise_se`` (at most 1.3 at every combination), which the stage misses. Until a stage meets it, an APD cell must be driven differentially, so a differential lup_ecl_buf_x1 follows lup_term100 when the off-chip source is single-ended.
     - Row ``apd_fall_rise_se``; open: ``lupeck:spec:apd_fall_rise_se/schematic``.
   * - 19
     - VR's strap resistance slows the pull-down
     - The VR tolerance was run as a steady offset, but Q2's 1 to 1.8 mA pulse flows through the strap. With 7.8 ohm in series (to the middle of the nearest 130 um cell at 125 C) fall over rise reached 1.285, and with 23.3 ohm (the second cell) 1.40, at fast, 125 C, 3.465 V (``benches/apd_buf.sp`` with a series resistor). Holding the pulse with a local capacitor would take about 10 pF.
     - serious
     - A bias cell feeds at most one APD cell on each side, through less than about 5 ohm of VR strap, and the APD benches carry the strap's resistance and a neighbour switching on the same edge.
     - Open: ``miss:vr_strap_resistance``, ``todo:cell:lup_bias_vcs``.
   * - 20
     - slower than the reference at a divider's rate
     - Into 20 fF at tt the mean delay over the reference's was 0.98 at a 1 GHz clock, 1.20 at 5 GHz and 1.49 at 10 GHz (1.55 at slow); the study's own 5 GHz run gives 1.14.
     - moderate
     - A divider bench at 20 GHz with the latch, and a faster refill of B.
     - Open: ``miss:apd_5ghz_delay``, ``lupeck:spec:divider_rate``.
   * - 21
     - a missing or shifted VR is caught by no row
     - With nothing sinking VR it floated to 2.22 V and the fall took 191 ps. With VR 100 mV low, Q2's static current was 248 uA, over the 150 uA row.
     - moderate
     - Own rows ``bias_vr`` (within 10 mV at the farthest cell) and ``bias_vr_startup`` (within 1 us of a 10 us ramp).
     - Rows ``bias_vr``, ``bias_vr_startup``; open with the bias cell.
   * - 22
     - inputs beyond the ECL swing break 1.4 V
     - The VCE of QLS and QK is about VCC less the input. An 800 mV peak-to-peak off-chip clock at lup_term100 gave QLS 1.48 V at slow, -40 C, 3.465 V.
     - moderate
     - The datasheet states the largest input at lup_term100 (about 0.3 V single-ended from VBB), and a bench checks VCE there.
     - Open: ``todo:doc:datasheet``, ``miss:term_into_ecl_buf``.
   * - 23
     - heavy loads
     - The kick's charge is fixed and the rest of the fall runs on the bleed: at slow the mean delay over the reference's was 1.28 at 300 fF and 2.55 at 1 pF.
     - moderate
     - A max_capacitance near 150 fF in the Liberty view, and heavier loads on lup_ecl_buf_x1 or lup_apd_buf_x2.
     - Open: ``todo:char:liberty``.
   * - 24
     - mismatch
     - With the kit's HBT mismatch a 40-sample estimate gave 2.2 mV sigma of VBE at 10 uA, about 3.1 mV sigma of equivalent VR offset in Q2's loop, so 3 sigma uses VR's whole +-10 mV.
     - moderate
     - A mismatch run of the stage, and parallel devices in the loop if the budget does not close.
     - Open: ``miss:apd_mismatch``.
   * - 25
     - the plan keeps values the study changed
     - The plan still gives VCAS = VCC - 0.45 V, 300 ohm loads, 1100 um2 for lup_apd_buf_x1, and the VEE rule "the cells within one Metal4 tap pitch", which is shorter than any cell.
     - minor
     - The APD study and this table hold the current values (VCC - 0.37 V, 330 ohm, about 1300 um2 by count); the plan is not ours to edit.
     - Open: ``miss:apd_area_budget``.
   * - 26
     - VR is a net of each row
     - VR reaches no row edge, so a row without a bias cell would be fed only by router wires of minimum width through other rows.
     - minor
     - Every row of the routed block holds a bias cell, and the block treats VCS, VCAS, VBB and VR as special nets.
     - Open: ``todo:block:routed``.

Third review of the plan
------------------------

The plan was reviewed a third time after the APD study, by one reviewer who read the updated plan, the APD study, the template and the locked specification and ran short ngspice decks. Its findings are numbered on from the table above, so its finding 17 is number 27 here.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - no.
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 27
     - MN2's bulk terminals overstressed
     - MN2 and MN2N have their source on VR and their bulk on VSS. On ``benches/apd_buf.sp`` with the stand-in, MN2's VDB reaches 2.62 V, its VGB 2.42 V and its VSB 1.91 V at fast, 125 C, 3.465 V, against 1.32 V for sg13_lv_nmos. The stress figures read only VGS, VGD and VDS, so apd_mos_stress gave 0.87 and no row saw it.
     - serious
     - Every MOS stress figure reads all six terminal pairs. The benches give the VSS of the cells under test a named node at 0 V, so that the bulk list made from the schematic can name it. With the bulk counted, apd_mos_stress is 1.57 to 1.98 over the combinations, and ecl_mos_stress rises to 0.95 (MT's VDB, 1.25 V at fast, 125 C, 3.465 V) and still meets its row. MN2 itself is left to the APD issue: it needs a bulk that follows its source (the kit's isolated p-well) or a device whose limits hold, and then the APD rows are run again. The same holds for any MOS of lup_bias_vcs on VR or VCAS.
     - ``tests/test_benches.py``: ``MosStress`` puts each of the six pairs just over and just under 1.32 V, takes the larger of two devices in either order and drops the figure for a missing bulk, and ``Coverage`` compares every bench's device lists, bulk included, with its cell's schematic and shows that a device taken out of the lists is caught. Rows ``ecl_mos_stress`` and ``apd_mos_stress``. The row study (``doc/row_study.md``, MN2) answers it: in the chosen stage MN2 sits on VEE, and ``apd_mos_stress/schematic`` is met at every point (signoff's run of ``benches/apd_buf.sp``); the isolated p-well of ``vr_grid`` was run on schematics only. Open: ``lupeck:spec:apd_mos_stress`` until the cell is drawn.
   * - 28
     - Q2's pulses return through the bias cell
     - Eight APD buffers on one clock each send about 40 fC with a 2 mA peak into VR at every fall. A Metal4 tap is no source, so all of it returns through the stripes and the bias cell's strap to the regulator, which would need under 0.9 ohm and over 23 pF.
     - serious
     - The row study weighs a decoupled VR grid against a Q2 that returns into VEE through a cascode, and chooses the second: lup_apd_buf_x1 no longer uses VR.
     - ``study/row/row.py`` runs 1 to 16 cells on one bias cell at every point of the locked rows (tables in ``doc/row_study.md``). On the VR grid fall over rise at the farthest cell reaches 1.3 past four cells with 1.5 pF over each cell, past eight with 20 pF more at the bias cell; returned into VEE it stays at 1.13 to 1.16 up to sixteen. ``tests/test_row.py``: ``StrapResistance``, ``SingleCell`` and ``CellCount``.
   * - 29
     - tail window against the plan's own allowances
     - At slow, -40 C, 3.135 V with the complement input on VBB, IREF at -3 % and a 5 mV VEE difference bring the tail to about 898 uA, under the 900 uA floor.
     - serious
     - The replica's drain sits midway between the tail node's two levels, the VEE difference between a bias cell and its tails is bounded at 2 mV, and the tail rows run with IREF at 0.97 and 1.03 and the VEE offset applied. The row bench prints the VEE difference at the farthest cell (``vee_diff_mv``).
     - Open: ``todo:cell:lup_bias_vcs``, ``lupeck:spec:bias_tail``.
   * - 30
     - base current drop on the narrow straps
     - VBB and VCAS carry up to 5 uA of base current a cell on 0.20 um of Metal3. Eight APD buffers on one side drop 9.2 mV at the farthest, which takes its VBB error to -21.5 mV and shifts Q2's standby as a 9 mV VR offset would.
     - moderate
     - The count of cells per bias cell includes the strap drop, measured at the farthest cell, and the bias cell's requirements in ``doc/apd_study.md`` give the drop with the count.
     - ``study/row/row.py``: figures ``vbb_drop_mv``, ``vcas_drop_mv``, ``vbb_error_mv`` and ``q2_static_ua`` at the farthest cell, 1 to 16 cells, every point (``doc/row_study.md``). With the chosen stage and no taps VBB's error is -15.8 mV at the farthest of four cells and -46.6 mV of eight (slow, 125 C), so a bias cell in the middle feeds four a side; with VBB and VCAS on Metal4 taps sixteen stay within 14.6 mV. ``tests/test_row.py``, ``SingleCell``: VBB's drop at one cell against its base current times the strap.
   * - 31
     - characterisation over its 10 minute budget
     - About 2,700 runs for release 1 at three corners, at 3.5 s a schematic run, is over 20 minutes on 8 cores before extraction makes each run slower.
     - moderate
     - Table points are batched into one run, the latch's bisection runs several copies at staggered offsets, and the table sizes follow a timed extracted run.
     - Open: ``todo:char:liberty``.
   * - 32
     - apd_vce holds only behind lup_ecl_buf_x1
     - Driven by another lup_apd_buf_x1, Q1's VCE exceeds 1.4 V at -40 C, 3.465 V into 20 fF.
     - serious
     - Not fixed yet. The studies name the driver, its input and the single-ended delays.
     - Open: ``lupeck:spec:apd_vce``.
