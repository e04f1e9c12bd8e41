lup_apd_buf_x1 swing, delay, Q2 current, supply, tail current and device voltages, driven by lup_ecl_buf_x1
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
xdut d d_n z z_n vcc_dut vss vee vcs vcas vbb vr lup_apd_buf_x1
cz z 0 {cload}
czn z_n 0 {cload}

* SINGLE-ENDED DRIVE, complement input on VBB
xdrv_se in in_n s s_n vcc 0 0 vcs vcas vbb vr lup_ecl_buf_x1
xse s vbb y y_n vcc_se vss vee vcs vcas vbb vr lup_apd_buf_x1
cy y 0 {cload}
cyn y_n 0 {cload}

* VR REGULATOR
* A stage that returns Q2 to VR adds the regulator's standing current per cell to its supply.
.param vr_share=0
.csparam vr_share={vr_share}

.control
set num_threads=1

* DEVICE LISTS
set vce_c = ( xdut.lsc xdut.lscn vcc_dut vcc_dut xdut.mn xdut.mp xdut.cn xdut.cp xdut.ln xdut.lp xdut.ref xdut.s1 xdut.c1 z xdut.cz xdut.x xdut.b xdut.czn xdut.lscn xdut.c1n z_n xdut.czn xdut.xn xdut.bn xdut.cz xdut.lsc xse.lsc xse.lscn vcc_se vcc_se xse.mn xse.mp xse.cn xse.cp xse.ln xse.lp xse.ref xse.s1 xse.c1 y xse.cz xse.x xse.b xse.czn xse.lscn xse.c1n y_n xse.czn xse.xn xse.bn xse.cz xse.lsc )
set vce_e = ( xdut.sa xdut.san xdut.lsc xdut.lscn xdut.tail xdut.tail xdut.mn xdut.mp xdut.cn xdut.cp xdut.s1 vee z xdut.cz xdut.x vee vee xdut.b xdut.k z_n xdut.czn xdut.xn vee vee xdut.bn xdut.kn xse.sa xse.san xse.lsc xse.lscn xse.tail xse.tail xse.mn xse.mp xse.cn xse.cp xse.s1 vee y xse.cz xse.x vee vee xse.b xse.k y_n xse.czn xse.xn vee vee xse.bn xse.kn )
set mos_d = ( xdut.tail xdut.b xdut.bn xse.tail xse.b xse.bn )
set mos_g = ( vcs xdut.g xdut.gn vcs xse.g xse.gn )
set mos_s = ( xdut.ts vee vee xse.ts vee vee )
set mos_b = ( vss vss vss vss vss vss )

foreach load 20 100
  alterparam cload = {$load}f
  reset
  save all @q.xdut.xqin.qnpn13g2[ie] @q.xdut.xqinn.qnpn13g2[ie] @q.xse.xqin.qnpn13g2[ie] @q.xse.xqinn.qnpn13g2[ie] @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq2n.qnpn13g2[ic]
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

  * static supply current, the average of both states, with the VR regulator's share
  meas tran i_low avg i(vdut) from=1.5n to=1.95n
  meas tran i_high avg i(vdut) from=4.5n to=4.95n
  let supply = (i_low + i_high)/2*1e3 + vr_share*1e3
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

  * Q2 in both static states, and its peak during each fall
  meas tran q2_low avg @q.xdut.xq2.qnpn13g2[ic] from=1.5n to=1.95n
  meas tran q2_high avg @q.xdut.xq2.qnpn13g2[ic] from=4.5n to=4.95n
  meas tran q2n_high avg @q.xdut.xq2n.qnpn13g2[ic] from=1.5n to=1.95n
  meas tran q2n_low avg @q.xdut.xq2n.qnpn13g2[ic] from=4.5n to=4.95n
  meas tran q2_peak max @q.xdut.xq2.qnpn13g2[ic] from=5n to=5.5n
  meas tran q2n_peak max @q.xdut.xq2n.qnpn13g2[ic] from=2n to=2.5n
  let q2_low_ua = q2_low*1e6
  let q2_high_ua = q2_high*1e6
  let q2n_low_ua = q2n_low*1e6
  let q2n_high_ua = q2n_high*1e6
  echo "q2_static_ua = $&q2_low_ua"
  echo "q2_static_ua = $&q2_high_ua"
  echo "q2_static_ua = $&q2n_low_ua"
  echo "q2_static_ua = $&q2n_high_ua"
  let ratio = q2_peak/max(q2_low, q2_high)
  let ratio_n = q2n_peak/max(q2n_low, q2n_high)
  let fall_rise = t_fall/t_rise
  let fall_rise_n = tn_fall/tn_rise
  if $load = 100
    echo "pulldown_ratio = $&ratio"
    echo "pulldown_ratio = $&ratio_n"
    echo "fall_rise_ratio = $&fall_rise"
    echo "fall_rise_ratio = $&fall_rise_n"
  else
    echo "pulldown_ratio_{$load}f = $&ratio"
    echo "pulldown_ratio_{$load}f = $&ratio_n"
    echo "fall_rise_ratio_{$load}f = $&fall_rise"
    echo "fall_rise_ratio_{$load}f = $&fall_rise_n"
  end

  * single-ended copy: fall over rise, then swing and tail with the input at VOL before 2 ns
  meas tran sl1 find v(s) at=1.95n
  meas tran sh find v(s) at=4.95n
  meas tran sl2 find v(s) at=7.95n
  meas tran yl1 find v(y) at=1.95n
  meas tran yh1 find v(y) at=4.95n
  meas tran yl2 find v(y) at=7.95n
  let sr = (sl1 + sh)/2 + 10*(abs(sh - sl1) lt 0.15)
  let sf = (sh + sl2)/2 + 10*(abs(sh - sl2) lt 0.15)
  let yr = (yl1 + yh1)/2 + 10*(abs(yh1 - yl1) lt 0.15)
  let yf = (yh1 + yl2)/2 + 10*(abs(yh1 - yl2) lt 0.15)
  meas tran se_rise trig v(s) val=$&sr rise=1 targ v(y) val=$&yr rise=1
  meas tran se_fall trig v(s) val=$&sf fall=1 targ v(y) val=$&yf fall=1
  let se_ratio = se_fall/se_rise
  if $load = 100
    echo "se_fall_rise_ratio = $&se_ratio"
  else
    echo "se_fall_rise_ratio_{$load}f = $&se_ratio"
  end
  let swing_se = (yh1 - yl1)*1e3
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

  * largest forward bias of any isolated p-well junction, printed only for a cell that has one
  if $?iso_p
    let junction = vecmax(v($iso_p[1]) - v($iso_n[1]))
    let i = 1
    while i <= $#iso_p
      set k = $&i
      unlet next
      let next = max(junction, vecmax(v($iso_p[$k]) - v($iso_n[$k])))
      unlet junction
      let junction = next
      let i = i + 1
    end
    echo "iso_forward_v = $&junction"
  end
end
.endc
.end
