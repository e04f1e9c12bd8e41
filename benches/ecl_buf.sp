lup_ecl_buf_x1 swing, delay, supply, tail current, device voltages and device currents, driven by a copy of itself
.include bias_ideal.inc
.param cload=100f

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vdut vcc vcc_dut 0
vse vcc vcc_se 0
* VSS of the cells under test on a node of its own, so that the MOS bulk list can name it
vvss vss 0 0
vvee vee 0 0
xbias vcc 0 vcs vcas vbb vr lup_bias_ideal

* STIMULUS, one rise at 2 ns and one fall at 5 ns
vctl ctl 0 pulse(-1 1 2n 20p 20p 3n 100n)
bin in 0 v = v(vbb) + 0.15*v(ctl)
bin_n in_n 0 v = v(vbb) - 0.15*v(ctl)

* DIFFERENTIAL DRIVE
xdrv in in_n d d_n vcc 0 0 vcs vcas vbb vr lup_ecl_buf_x1
xdut d d_n z z_n vcc_dut vss vee vcs vcas vbb vr lup_ecl_buf_x1
cz z 0 {cload}
czn z_n 0 {cload}

* SINGLE-ENDED DRIVE, complement input on VBB
xdrv_se in in_n s s_n vcc 0 0 vcs vcas vbb vr lup_ecl_buf_x1
xse s vbb y y_n vcc_se vss vee vcs vcas vbb vr lup_ecl_buf_x1
cy y 0 {cload}
cyn y_n 0 {cload}

.control
set num_threads=1

* DEVICE LISTS
set vce_c = ( xdut.lsc xdut.lscn vcc_dut vcc_dut xdut.mn xdut.mp xdut.cn xdut.cp xdut.ln xdut.lp vcc_dut vcc_dut xse.lsc xse.lscn vcc_se vcc_se xse.mn xse.mp xse.cn xse.cp xse.ln xse.lp vcc_se vcc_se )
set vce_e = ( xdut.sa xdut.san xdut.lsc xdut.lscn xdut.tail xdut.tail xdut.mn xdut.mp xdut.cn xdut.cp z z_n xse.sa xse.san xse.lsc xse.lscn xse.tail xse.tail xse.mn xse.mp xse.cn xse.cp y y_n )
set mos_d = ( xdut.tail xse.tail )
set mos_g = ( vcs vcs )
set mos_s = ( xdut.ts xse.ts )
set mos_b = ( vss vss )

* DEVICE CURRENTS of xdut: npn13G2 by name, the others by KCL at their nodes
set hbt = ( qls qlsn qlsd qlsdn qin qinn qbb qbbn qcas qcasn qf qfn )
set kcl = ( rl rln rf rfn rls rlsn rt mt )

foreach load 20 100
  alterparam cload = {$load}f
  reset
  save all @q.xdut.xqin.qnpn13g2[ie] @q.xdut.xqinn.qnpn13g2[ie] @q.xse.xqin.qnpn13g2[ie] @q.xse.xqinn.qnpn13g2[ie]
  foreach dev $hbt
    save @q.xdut.x{$dev}.qnpn13g2[ic] @q.xdut.x{$dev}.qnpn13g2[ib] @q.xdut.x{$dev}.qnpn13g2[ie]
  end
  save @cz[i] @czn[i]
  tran 0.5p 8n 0 1p

  * settled levels before each edge
  meas tran zl1 find v(z) at=1.95n
  meas tran zh find v(z) at=4.95n
  meas tran zl2 find v(z) at=7.95n
  meas tran znh1 find v(z_n) at=1.95n
  meas tran znl find v(z_n) at=4.95n
  meas tran znh2 find v(z_n) at=7.95n
  meas tran dl1 find v(d) at=1.95n
  meas tran dh find v(d) at=4.95n
  meas tran dl2 find v(d) at=7.95n
  meas tran dnh1 find v(d_n) at=1.95n
  meas tran dnl find v(d_n) at=4.95n
  meas tran dnh2 find v(d_n) at=7.95n

  * delays at 50 % of each node's own swing
  * An edge that moved less than half the stated swing gets an unreachable threshold, so no delay is taken from it.
  let zr = (zl1 + zh)/2 + 10*(abs(zh - zl1) lt 0.15)
  let zf = (zh + zl2)/2 + 10*(abs(zh - zl2) lt 0.15)
  let znf = (znh1 + znl)/2 + 10*(abs(znh1 - znl) lt 0.15)
  let znr = (znl + znh2)/2 + 10*(abs(znh2 - znl) lt 0.15)
  let dr = (dl1 + dh)/2 + 10*(abs(dh - dl1) lt 0.15)
  let df = (dh + dl2)/2 + 10*(abs(dh - dl2) lt 0.15)
  let dnf = (dnh1 + dnl)/2 + 10*(abs(dnh1 - dnl) lt 0.15)
  let dnr = (dnl + dnh2)/2 + 10*(abs(dnh2 - dnl) lt 0.15)
  meas tran t_rise trig v(d) val=$&dr rise=1 targ v(z) val=$&zr rise=1
  meas tran t_fall trig v(d) val=$&df fall=1 targ v(z) val=$&zf fall=1
  meas tran tn_fall trig v(d_n) val=$&dnf fall=1 targ v(z_n) val=$&znf fall=1
  meas tran tn_rise trig v(d_n) val=$&dnr rise=1 targ v(z_n) val=$&znr rise=1
  let rise = t_rise*1e12
  let fall = t_fall*1e12
  let mean = (t_rise + t_fall)/2*1e12
  let rise_n = tn_rise*1e12
  let fall_n = tn_fall*1e12
  let mean_n = (tn_rise + tn_fall)/2*1e12
  echo "rise_{$load}f_ps = $&rise"
  echo "fall_{$load}f_ps = $&fall"
  echo "mean_{$load}f_ps = $&mean"
  echo "rise_{$load}f_ps = $&rise_n"
  echo "fall_{$load}f_ps = $&fall_n"
  echo "mean_{$load}f_ps = $&mean_n"

  * static supply current, the average of both states
  meas tran i_low avg i(vdut) from=1.5n to=1.95n
  meas tran i_high avg i(vdut) from=4.5n to=4.95n
  let supply = (i_low + i_high)/2*1e3
  let power = supply*v(vcc)[0]
  echo "supply_ma = $&supply"
  echo "power_mw = $&power"

  * swing and VBB against the outputs' midpoint
  let swing = (zh - zl1)*1e3
  let swing_n = (znh1 - znl)*1e3
  let error = (v(vbb)[0] - (zh + zl1)/2)*1e3
  let error_n = (v(vbb)[0] - (znh1 + znl)/2)*1e3
  echo "swing_mv = $&swing"
  echo "swing_mv = $&swing_n"
  echo "vbb_error_mv = $&error"
  echo "vbb_error_mv = $&error_n"

  * single-ended copy, input at VOL before 2 ns and at VOH after
  meas tran yl find v(y) at=1.95n
  meas tran yh find v(y) at=4.95n
  let swing_se = (yh - yl)*1e3
  echo "swing_se_mv = $&swing_se"
  let ise = -@q.xse.xqin.qnpn13g2[ie] - @q.xse.xqinn.qnpn13g2[ie]
  meas tran tail_se avg ise from=1.5n to=1.95n
  let tail_se_ua = tail_se*1e6
  echo "itail_se_ua = $&tail_se_ua"

  * tail current in both states
  let itail = -@q.xdut.xqin.qnpn13g2[ie] - @q.xdut.xqinn.qnpn13g2[ie]
  meas tran tail_low avg itail from=1.5n to=1.95n
  meas tran tail_high avg itail from=4.5n to=4.95n
  let tail_low_ua = tail_low*1e6
  let tail_high_ua = tail_high*1e6
  echo "itail_ua = $&tail_low_ua"
  echo "itail_ua = $&tail_high_ua"

  * largest VCE of any npn13G2, and largest voltage between two terminals of any MOS over 1.32 V, over the whole run
  let vce = vecmax(v($vce_c[1]) - v($vce_e[1]))
  let i = 1
  * a device whose nodes are missing removes the figure rather than leaving the maximum of the rest
  repeat $#vce_c
    set k = $&i
    unlet next
    let next = max(vce, vecmax(v($vce_c[$k]) - v($vce_e[$k])))
    unlet vce
    let vce = next
    let i = i + 1
  end
  echo "vce_max_v = $&vce"
  let stress = vecmax(abs(v($mos_d[1]) - v($mos_s[1])))/1.32
  let i = 1
  repeat $#mos_d
    set k = $&i
    unlet vgs vgd vds vgb vdb vsb next
    let vgs = vecmax(abs(v($mos_g[$k]) - v($mos_s[$k])))
    let vgd = vecmax(abs(v($mos_g[$k]) - v($mos_d[$k])))
    let vds = vecmax(abs(v($mos_d[$k]) - v($mos_s[$k])))
    let vgb = vecmax(abs(v($mos_g[$k]) - v($mos_b[$k])))
    let vdb = vecmax(abs(v($mos_d[$k]) - v($mos_b[$k])))
    let vsb = vecmax(abs(v($mos_s[$k]) - v($mos_b[$k])))
    let next = max(stress, max(max(max(vgs, vgd), max(vds, vgb)), max(vdb, vsb))/1.32)
    unlet stress
    let stress = next
    let i = i + 1
  end
  echo "mos_stress = $&stress"

  * terminal currents of xdut in mA: the peak over the whole run, the average from 0.5 ns to the end
  * Peaks are approximate on fast edges. ngspice's VBIC probes leave part of the charge current out of
  * ic and ib (about 20 %), and the tail sum gives RT the charge current of MT as well (about 30 % high).
  * Averages and emitter currents agree with sense sources within 1 %.
  foreach dev $hbt
    foreach t c b e
      unlet term term_avg peak average
      let term = @q.xdut.x{$dev}.qnpn13g2[i{$t}]
      meas tran term_avg avg term from=0.5n to=8n
      let peak = vecmax(abs(term))*1e3
      let average = abs(term_avg)*1e3
      echo "iterm_{$dev}_{$t}_peak_ma = $&peak"
      echo "iterm_{$dev}_{$t}_avg_ma = $&average"
    end
  end

  * MOS and resistors by KCL, because the extracted netlist renumbers them
  * The extracted nets' own capacitance currents are left out of these sums.
  unlet i_rl i_rln i_rf i_rfn i_rls i_rlsn i_rt i_mt
  let i_rl = @q.xdut.xqcas.qnpn13g2[ic] + @q.xdut.xqfn.qnpn13g2[ib]
  let i_rln = @q.xdut.xqcasn.qnpn13g2[ic] + @q.xdut.xqf.qnpn13g2[ib]
  let i_rf = -@q.xdut.xqf.qnpn13g2[ie] - @cz[i]
  let i_rfn = -@q.xdut.xqfn.qnpn13g2[ie] - @czn[i]
  let i_rls = -@q.xdut.xqls.qnpn13g2[ie] - @q.xdut.xqin.qnpn13g2[ib]
  let i_rlsn = -@q.xdut.xqlsn.qnpn13g2[ie] - @q.xdut.xqinn.qnpn13g2[ib]
  let i_rt = -@q.xdut.xqin.qnpn13g2[ie] - @q.xdut.xqinn.qnpn13g2[ie]
  let i_mt = i_rt
  foreach dev $kcl
    unlet term term_avg peak average
    let term = i_{$dev}
    meas tran term_avg avg term from=0.5n to=8n
    let peak = vecmax(abs(term))*1e3
    let average = abs(term_avg)*1e3
    echo "iterm_{$dev}_peak_ma = $&peak"
    echo "iterm_{$dev}_avg_ma = $&average"
  end
end
.endc
.end
