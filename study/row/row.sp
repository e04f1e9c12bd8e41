Row of lup_apd_buf_x1 on one bias cell, all falling on one edge: figures of the farthest cell
.include ../../benches/bias_ideal.inc
.param cells=1
.param r_reg=2 c_dec=1f c_cell=1f r_tap=0.43 r_grid=0.1

* SUPPLY AND BIAS
* The bias cell sits on the row's own VCC and VEE straps at its left end. The drivers take its outputs
* directly; the row takes them at the bias cell, VR behind the regulator's output resistance and decoupling.
vcc vcc 0 {vdd}
vvss vss 0 0
xbias vcc_0 vee_0 vcs_b vcas_b vbb_b vr_i lup_bias_ideal
rreg vr_i vr_b {r_reg}
cdec vr_b 0 {c_dec}
rgrid vr_b vr_m {r_grid}

* STIMULUS, one rise at 2 ns and one fall at 5 ns
vctl ctl 0 pulse(-1 1 2n 20p 20p 3n 100n)
bin in 0 v = v(vbb_b) + 0.15*v(ctl)
bin_n in_n 0 v = v(vbb_b) - 0.15*v(ctl)

* ROW

.control
set num_threads=1

* DEVICE LISTS

save all @q.xdut.xqin.qnpn13g2[ie] @q.xdut.xqinn.qnpn13g2[ie] @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq2n.qnpn13g2[ic]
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
let rise_n = tn_rise*1e12
let fall_n = tn_fall*1e12
let fall_rise = t_fall/t_rise
let fall_rise_n = tn_fall/tn_rise
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "rise_ps = $&rise_n"
echo "fall_ps = $&fall_n"
echo "fall_rise_ratio = $&fall_rise"
echo "fall_rise_ratio = $&fall_rise_n"

* swing and VBB against the outputs' midpoint, at the cell's own strap node
meas tran vbb_low avg v(vbb_far) from=1.5n to=1.95n
meas tran vbb_high avg v(vbb_far) from=4.5n to=4.95n
let swing = (zh - zl1)*1e3
let swing_n = (znh1 - znl)*1e3
let error = ((vbb_low + vbb_high)/2 - (zh + zl1)/2)*1e3
let error_n = ((vbb_low + vbb_high)/2 - (znh1 + znl)/2)*1e3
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
echo "pulldown_ratio = $&ratio"
echo "pulldown_ratio = $&ratio_n"

* tail current in both states
let itail = -@q.xdut.xqin.qnpn13g2[ie] - @q.xdut.xqinn.qnpn13g2[ie]
meas tran tail_low avg itail from=1.5n to=1.95n
meas tran tail_high avg itail from=4.5n to=4.95n
let tail_low_ua = tail_low*1e6
let tail_high_ua = tail_high*1e6
echo "itail_ua = $&tail_low_ua"
echo "itail_ua = $&tail_high_ua"

* bias at the farthest cell against the bias cell's own outputs, in both states
let vr_error = v(vr_far) - v(vr_i)
let vbb_drop = v(vbb_far) - v(vbb_b)
let vcas_drop = v(vcas_far) - v(vcas_b)
foreach name vr_error vbb_drop vcas_drop
  unlet low high low_mv high_mv
  meas tran low avg $name from=1.5n to=1.95n
  meas tran high avg $name from=4.5n to=4.95n
  let low_mv = low*1e3
  let high_mv = high*1e3
  echo "{$name}_mv = $&low_mv"
  echo "{$name}_mv = $&high_mv"
end

* VR's largest excursion while every cell falls or rises, and VEE at the farthest cell against the bias cell's
meas tran bump_max max vr_error from=2n to=2.5n
meas tran bump_min min vr_error from=2n to=2.5n
meas tran bump_nmax max vr_error from=5n to=5.5n
meas tran bump_nmin min vr_error from=5n to=5.5n
let bump = max(max(abs(bump_max), abs(bump_min)), max(abs(bump_nmax), abs(bump_nmin)))*1e3
echo "vr_bump_mv = $&bump"
let vee_diff = v(vee_far) - v(vee_0)
meas tran vee_low avg vee_diff from=1.5n to=1.95n
meas tran vee_high avg vee_diff from=4.5n to=4.95n
let vee_low_mv = vee_low*1e3
let vee_high_mv = vee_high*1e3
echo "vee_diff_mv = $&vee_low_mv"
echo "vee_diff_mv = $&vee_high_mv"

* largest VCE of any npn13G2 and largest voltage between two terminals of any MOS, over 1.32 V, in the farthest cell
let vce = vecmax(v($vce_c[1]) - v($vce_e[1]))
let i = 1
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
.endc
.end
